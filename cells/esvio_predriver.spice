* ---------------------------------------------------------------------------
* esvio_predriver.spice  DOUT and OE at VDD level to UP, DN and OEH
* ---------------------------------------------------------------------------
*
* UP = NAND(DOUT, OE) and DN = NOR(DOUT, OEB), so with OE low UP is at VDD
* and DN at 0 V, the receive levels; OEH = OE through two inverters. Its
* inputs come from esvio_level_up, whose HOLD keeps OE low while VDDL is
* absent. The OEH stage has two NMOS in parallel and two PMOS in series, so
* that OEH stays within 0.1 V of ground while VDD ramps through the range
* where no gate switches yet (0.1 to 0.2 V at hv sf, 125 C).

.subckt esvio_predriver DOUT OE UP DN OEH VDD VSS
XMN1 OEB OE VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP1 OEB OE VDD VDD sg13_hv_pmos l=0.50u w=1.00u
XMN2A OEH OEB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMN2B OEH OEB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP2A P2 OEB VDD VDD sg13_hv_pmos l=0.50u w=2.50u
XMP2B OEH OEB P2 VDD sg13_hv_pmos l=0.50u w=2.50u
XMN3 UP DOUT N1 VSS sg13_hv_nmos l=0.60u w=1.00u
XMN4 N1 OE VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP3 UP DOUT VDD VDD sg13_hv_pmos l=0.50u w=1.25u
XMP4 UP OE VDD VDD sg13_hv_pmos l=0.50u w=1.25u
XMN5 DN DOUT VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMN6 DN OEB VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP5 N2 OEB VDD VDD sg13_hv_pmos l=0.50u w=2.50u
XMP6 DN DOUT N2 VDD sg13_hv_pmos l=0.50u w=2.50u
.ends esvio_predriver
