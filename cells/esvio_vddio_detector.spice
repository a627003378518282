* ---------------------------------------------------------------------------
* esvio_vddio_detector.spice  VL at VDD, low only while VDDIO precedes VDD
* ---------------------------------------------------------------------------
*
* MP1 and MN1 invert VDD from VDDIO, so X rises only while VDDIO exceeds
* VDD by more than a PMOS threshold. In every powered mode VDDIO <= VDD,
* MP1 is off and X is 0 V, so the second inverter, fed from VDD, gives
* VL = VDD. With VDD absent, MN2 holds VL at 0 V and MP2 has VDD on its
* source and bulk, so no junction or channel connects VDDIO to the VDD
* rail. One detector serves the whole port.
*
* While VDD ramps with VDDIO on, MP1 and MN1 conduct together as VDD passes
* their switching level. Both are 4 um long, so that current stays near
* 3 uA at VDDIO 3.3 V; X only has to follow VDD slowly.

.subckt esvio_vddio_detector VL VDD VDDIO VSS
XMP1 X VDD VDDIO VDDIO sg13_hv_pmos l=4.00u w=0.30u
XMN1 X VDD VSS VSS sg13_hv_nmos l=4.00u w=0.30u
XMP2 VL X VDD VDD sg13_hv_pmos l=0.50u w=1.00u
XMN2 VL X VSS VSS sg13_hv_nmos l=0.60u w=0.50u
.ends esvio_vddio_detector
