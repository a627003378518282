* ---------------------------------------------------------------------------
* esvio_fill_2.spice  filler of 2 sites, no devices
* ---------------------------------------------------------------------------

.subckt esvio_fill_2 VDD VSS
.ends esvio_fill_2
