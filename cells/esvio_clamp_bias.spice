* ---------------------------------------------------------------------------
* esvio_clamp_bias.spice  Vbias two hv PMOS thresholds above VSS
* ---------------------------------------------------------------------------
*
* A two-stage PMOS diode chain (MC1, MC2) from VSS gives VBIAS. Its current
* comes from a reference that tracks the hv PMOS specific current, so the
* chain runs near 100 nA per square at every corner and each stage drops
* close to its constant-current threshold.
*
* MR1 and the twin MR2A/MR2B form a weak-inversion pair, so X sits about
* Ut ln 5 below VDD. The self-cascode MS2/MS1 must carry both of its
* currents at that X, which holds it in moderate inversion and fixes the
* loop current as a multiple of its specific current. MN1 to MN3 mirror the
* pair's current, and MO copies MR1's into the chain.
*
* MN4 starts the loop. Off, G sits near VDD and VBIAS near VSS, so MN4
* pulls G down; running, G is less than an NMOS threshold above VBIAS.
*
* Every PMOS bulk is on VDD, so the chain's thresholds carry their body
* effect and VBIAS rises with VDD.

.subckt esvio_clamp_bias VBIAS VDD VSS
XMC1 VSS VSS C VDD sg13_hv_pmos l=1.00u w=0.30u
XMC2 C C VBIAS VDD sg13_hv_pmos l=1.00u w=0.30u
XMO VBIAS G VDD VDD sg13_hv_pmos l=1.00u w=1.20u
XMR1 G G VDD VDD sg13_hv_pmos l=1.00u w=1.00u
XMR2A D G X VDD sg13_hv_pmos l=1.00u w=2.50u
XMR2B D G X VDD sg13_hv_pmos l=1.00u w=2.50u
XMS1 S S X VDD sg13_hv_pmos l=1.50u w=0.30u
XMS2 X S VDD VDD sg13_hv_pmos l=1.50u w=0.30u
XMN1 D D VSS VSS sg13_hv_nmos l=2.00u w=0.30u
XMN2 G D VSS VSS sg13_hv_nmos l=2.00u w=0.30u
XMN3 S D VSS VSS sg13_hv_nmos l=2.00u w=0.30u
XMN4 G G VBIAS VSS sg13_hv_nmos l=2.00u w=0.30u
.ends esvio_clamp_bias
