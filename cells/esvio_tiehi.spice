* ---------------------------------------------------------------------------
* esvio_tiehi.spice  hv tie-high
* ---------------------------------------------------------------------------

.subckt esvio_tiehi HI VDD VSS
XMN hold HI VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP HI hold VDD VDD sg13_hv_pmos l=0.50u w=1.00u
.ends esvio_tiehi
