* ---------------------------------------------------------------------------
* esvio_clamp_bias.spice  Vbias two hv PMOS thresholds above VSS
* ---------------------------------------------------------------------------
*
* Two diode-connected PMOS stages (MP1, MP2) are stacked from VSS, with MN1
* from VDD charging the top node. A node above its stage's threshold is
* discharged by the PMOS below it, a node below it is charged by MN1 through
* the stack, so X sits one threshold above VSS and VBIAS one more above X.
* Every device runs in weak inversion, which keeps the supply current under
* 1 uA at every corner without a long pull-up.
*
* The PMOS bulks are on VDD, so each stage carries its own body effect and
* the lower stage drops more. Two stages are used because the body effect
* makes each drop 1.0 to 1.3 V, and a third stage would leave MN1 almost no
* gate drive at VDD 3.0 V.

.subckt esvio_clamp_bias VBIAS VDD VSS
XMN1 VDD VDD VBIAS VSS sg13_hv_nmos l=1.00u w=0.30u
XMP2 X X VBIAS VDD sg13_hv_pmos l=0.50u w=0.30u
XMP1 VSS VSS X VDD sg13_hv_pmos l=0.50u w=0.30u
.ends esvio_clamp_bias
