* ---------------------------------------------------------------------------
* esvio_fill_4.spice  filler of 4 sites, no devices
* ---------------------------------------------------------------------------

.subckt esvio_fill_4 VDD VSS
.ends esvio_fill_4
