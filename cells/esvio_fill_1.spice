* ---------------------------------------------------------------------------
* esvio_fill_1.spice  filler of one site, no devices
* ---------------------------------------------------------------------------

.subckt esvio_fill_1 VDD VSS
.ends esvio_fill_1
