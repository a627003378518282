* ---------------------------------------------------------------------------
* esvio_tap.spice  guard-ring tap, no devices
* ---------------------------------------------------------------------------

.subckt esvio_tap VDD VSS
.ends esvio_tap
