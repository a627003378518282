* ---------------------------------------------------------------------------
* esvio_vddl_detector.spice  HOLD high while VDDL cannot switch a level-up pair
* ---------------------------------------------------------------------------
*
* MN1 (long, gate on VDDL) pulls S down against MP2A and MP2B (gates on VDDL), fed from
* VDD through the diode MP1. S, and HOLD after two inverters, go high once
* VDDL falls below the level where MN1 loses; that level lies above the
* level where the pairs of esvio_level_up stop switching, at every corner.
* The diode keeps the current through MP2 in weak inversion while VDDL is
* present. MP6 shorts MP2B once S is high, which strengthens the pull-up
* by a fifth. The feedback bounds the time S takes to switch when VDDL
* lies only a few mV past the switching level, and adds a little
* hysteresis. The first inverter has a wide NMOS and a narrow PMOS, so that
* it switches, and MP6 turns on, while S is still low in its rise. One detector serves the whole port.

.subckt esvio_vddl_detector HOLD VDD VDDL VSS
XMP1 M M VDD VDD sg13_hv_pmos l=3.00u w=0.30u
XMP2A P VDDL M VDD sg13_hv_pmos l=2.50u w=0.30u
XMP2B S VDDL P VDD sg13_hv_pmos l=0.50u w=0.30u
XMN1 S VDDL VSS VSS sg13_hv_nmos l=10.00u w=0.30u
XMP6 S SB P VDD sg13_hv_pmos l=0.50u w=0.30u
XMN2 SB S VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP3 SB S VDD VDD sg13_hv_pmos l=0.50u w=0.30u
XMN3 HOLD SB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP4 HOLD SB VDD VDD sg13_hv_pmos l=0.50u w=2.50u
.ends esvio_vddl_detector
