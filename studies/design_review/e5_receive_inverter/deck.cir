* hv inverter ff 125
.lib cornerMOShv.lib mos_ff
.temp 125
Vio vio 0 1.104
Vin in 0 0
XP out in vio vio sg13_hv_pmos w=2u l=0.5u
XN out in 0 0 sg13_hv_nmos w=1u l=0.6u
.control
dc Vin 0 1.104 0.001
wrdata out.txt v(out) i(Vio)
.endc
.end
