* vddio first, pad high ff 125
.lib cornerMOShv.lib mos_ff
.temp 125
Vio vio 0 1.296
Vdd vdd 0 0
Vpad pad 0 1.296
XPM201 mid vio vio vio sg13_hv_pmos w=100u l=0.5u ng=10
XPM202 pad vdd mid well sg13_hv_pmos w=100u l=0.5u ng=10
XPWELL well 0 vdd well sg13_hv_pmos w=2u l=0.5u
Rwell well 0 1e12
.control
op
print i(Vpad)
print v(well)
print v(mid)
.endc
.end
