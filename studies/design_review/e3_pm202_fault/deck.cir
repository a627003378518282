* PM201 PM202 stack ff 125
.lib cornerMOShv.lib mos_ff
.temp 125
Vio vio 0 1.296
Vdd vdd 0 3.3
Vpad pad 0 1.0368000000000002
XPM201 mid 0 vio vio sg13_hv_pmos w=100u l=0.5u ng=10
XPM202 pad 0 mid well sg13_hv_pmos w=100u l=0.5u ng=10
Vwell well 0 1.296
.control
op
print -i(Vpad)
alter Vwell dc=3.3
op
print -i(Vpad)
alter Vwell dc=1.0368000000000002
op
print -i(Vpad)
.endc
.end
