* ---------------------------------------------------------------------------
* esvio_tielo.spice  hv tie-low
* ---------------------------------------------------------------------------

.subckt esvio_tielo LO VDD VSS
XMN LO hold VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP hold LO VDD VDD sg13_hv_pmos l=0.50u w=1.00u
.ends esvio_tielo
