* ---------------------------------------------------------------------------
* esvio_drive_detector.spice  VG4 rail of the slice at VDDIO, from VL
* ---------------------------------------------------------------------------
*
* Two inverters fed from VDDIO buffer VL onto VG4, the rail of the slice's
* Vg4 buffer. In operation VL = VDD >= VDDIO, so MP1 is off, VLB is 0 V and
* MP2 gives VG4 = VDDIO. With VDD absent the VDDIO detector pulls VL to
* 0 V, and MN2 pulls VG4 down to VL. NM202 is then off whatever the slice's
* buffer receives, and with Q held at VDDIO by the converter's holder the
* pad is not driven. No device touches VDD, which only ties the wells of
* the strips at the side edges, so neither state draws current from VDDIO
* into VDD.
*
* VL moves with VDD while VDD ramps, so both inverters pass through their
* switching levels from VDDIO. The first inverter is 4 um long to keep its
* current near 3 uA at VDDIO 3.3 V. MN2's source is on VL, not VSS, so
* while VLB passes MP2's switching level VL has risen with VDD and MN2
* has little gate drive; a grounded MN2 of that size drew 13 uA through MP2.
* MP2 feeds the slice's Vg4 buffer and keeps its size.

.subckt esvio_drive_detector VG4 VL VDD VDDIO VSS
XMP1 VLB VL VDDIO VDDIO sg13_hv_pmos l=4.00u w=0.30u
XMN1 VLB VL VSS VSS sg13_hv_nmos l=4.00u w=0.30u
XMP2 VG4 VLB VDDIO VDDIO sg13_hv_pmos l=0.50u w=1.00u
XMN2 VG4 VLB VL VSS sg13_hv_nmos l=4.00u w=0.30u
.ends esvio_drive_detector
