* ---------------------------------------------------------------------------
* esvio_buf_1.spice  hv buffer
* ---------------------------------------------------------------------------

.subckt esvio_buf_1 A Y VDD VSS
XMN1 inner A VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP1 inner A VDD VDD sg13_hv_pmos l=0.50u w=1.25u
XMN2 Y inner VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP2 Y inner VDD VDD sg13_hv_pmos l=0.50u w=2.50u
.ends esvio_buf_1
