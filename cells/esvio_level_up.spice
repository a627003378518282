* ---------------------------------------------------------------------------
* esvio_level_up.spice  A at VDDL level to Y at VDD level, held low by HOLD
* ---------------------------------------------------------------------------
*
* MN1 and MP1 form the lv inverter in the VDDL island. MN2 (two fingers) and
* MN3 (two fingers) pull the pair's nodes XB and X down from A and AB; MP2 and
* MP3 are long and narrow, so that A at 1.08 V still overpowers them at the
* corner with hv sf. MN6 pulls X down while XB is high, which biases the pair
* towards XB high when neither input can drive it. Y = NOR(XB, HOLD), so Y
* follows A and is 0 V while HOLD is high. The NOR's NMOS is as wide as its
* PMOS, so that Y falls while XB is still low in its slow rise through MP2.
* MP2 is shorter than MP3, because only XB's rise through MP2 delays Y's
* falling edge. Its length is the shortest that keeps the VDDL level at which
* its side of the pair stops switching below the VDDL detector's at ss,
* -40 C, with margin.

.subckt esvio_level_up A HOLD Y VDD VDDL VSS
XMN1 AB A VSS VSS sg13_lv_nmos l=0.13u w=0.50u
XMP1 AB A VDDL VDDL sg13_lv_pmos l=0.13u w=1.00u
XMN2A XB A VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMN2B XB A VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMN3A X AB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMN3B X AB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP2 XB X VDD VDD sg13_hv_pmos l=2.25u w=0.15u
XMP3 X XB VDD VDD sg13_hv_pmos l=3.00u w=0.15u
XMN6 X XB VSS VSS sg13_hv_nmos l=0.60u w=0.30u
XMN4 Y XB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMN5 Y HOLD VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP4 YH HOLD VDD VDD sg13_hv_pmos l=0.50u w=1.00u
XMP5 Y XB YH VDD sg13_hv_pmos l=0.50u w=1.00u
.ends esvio_level_up
