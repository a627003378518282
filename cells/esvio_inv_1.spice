* ---------------------------------------------------------------------------
* esvio_inv_1.spice  hv inverter
* ---------------------------------------------------------------------------

.subckt esvio_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMP Y A VDD VDD sg13_hv_pmos l=0.50u w=2.50u
.ends esvio_inv_1
