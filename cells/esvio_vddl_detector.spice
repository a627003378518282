* ---------------------------------------------------------------------------
* esvio_vddl_detector.spice  HOLD high while VDDL cannot switch a level-up pair
* ---------------------------------------------------------------------------
*
* MN1 (long, gate on VDDL) pulls S down against MP2 (gate on VDDL), fed from
* VDD through the diode MP1. S, and HOLD after two inverters, go high once
* VDDL falls below the level where MN1 loses; that level lies above the
* level where the pairs of esvio_level_up stop switching, at every corner.
* The diode keeps the current through MP2 in weak inversion while VDDL is
* present. One detector serves the whole port.

.subckt esvio_vddl_detector HOLD VDD VDDL VSS
XMP1 M M VDD VDD sg13_hv_pmos l=2.50u w=0.30u
XMP2 S VDDL M VDD sg13_hv_pmos l=2.50u w=0.30u
XMN1 S VDDL VSS VSS sg13_hv_nmos l=8.50u w=0.30u
XMN2 SB S VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP3 SB S VDD VDD sg13_hv_pmos l=0.50u w=1.00u
XMN3 HOLD SB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP4 HOLD SB VDD VDD sg13_hv_pmos l=0.50u w=2.50u
.ends esvio_vddl_detector
