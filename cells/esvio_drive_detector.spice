* ---------------------------------------------------------------------------
* esvio_drive_detector.spice  VG4 rail of the slice at VDDIO, from VL
* ---------------------------------------------------------------------------
*
* Two inverters fed from VDDIO buffer VL onto VG4, the rail of the slice's
* Vg4 buffer. In operation VL = VDD >= VDDIO, so MP1 is off, VLB is 0 V and
* MP2 gives VG4 = VDDIO. With VDD absent the VDDIO detector pulls VL to
* 0 V, and MN2 pulls VG4 to 0 V. NM202 is then off whatever the slice's
* buffer receives, and with Q held at VDDIO by the converter's holder the
* pad is not driven. No device touches VDD, which only ties the wells of
* the strips at the side edges, so neither state draws current from VDDIO
* into VDD.

.subckt esvio_drive_detector VG4 VL VDD VDDIO VSS
XMP1 VLB VL VDDIO VDDIO sg13_hv_pmos l=0.50u w=0.30u
XMN1 VLB VL VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP2 VG4 VLB VDDIO VDDIO sg13_hv_pmos l=0.50u w=1.00u
XMN2 VG4 VLB VSS VSS sg13_hv_nmos l=0.60u w=0.50u
.ends esvio_drive_detector
