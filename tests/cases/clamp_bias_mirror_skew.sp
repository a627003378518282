* clamp_bias_mirror_skew.sp  esvio_clamp_bias with MN2 10% narrower
* ---------------------------------------------------------------------------
*
* A copy of the cell in which MN2, the mirror output into MR1, is 0.27 um
* wide instead of 0.30 um, as a stand-in for mismatch between MN1 and MN2.
* The chain is unchanged, so the value computed from its thresholds is the
* cell's. The test runs it at ss, -40 C, VDD 3.0 V.

.subckt esvio_clamp_bias_skew VBIAS VDD VSS
XMC1 VSS VSS C VDD sg13_hv_pmos l=1.00u w=0.30u
XMC2 C C VBIAS VDD sg13_hv_pmos l=1.00u w=0.30u
XMO VBIAS G VDD VDD sg13_hv_pmos l=1.00u w=1.20u
XMR1 G G VDD VDD sg13_hv_pmos l=1.00u w=1.00u
XMR2A D G X VDD sg13_hv_pmos l=1.00u w=2.50u
XMR2B D G X VDD sg13_hv_pmos l=1.00u w=2.50u
XMS1 S S X VDD sg13_hv_pmos l=1.50u w=0.30u
XMS2 X S VDD VDD sg13_hv_pmos l=1.50u w=0.30u
XMN1 D D VSS VSS sg13_hv_nmos l=2.00u w=0.30u
XMN2 G D VSS VSS sg13_hv_nmos l=2.00u w=0.27u
XMN3 S D VSS VSS sg13_hv_nmos l=2.00u w=0.30u
XMN4 G G VBIAS VSS sg13_hv_nmos l=2.00u w=0.30u
.ends esvio_clamp_bias_skew

.options gmin=1e-15
vvdd vdd 0 3.0
xbias vbias vdd 0 esvio_clamp_bias_skew

.control
op
let vbias_v = v(vbias)
print vbias_v
.endc
.end
