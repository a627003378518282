* pmos load fs -40
.lib cornerMOShv.lib mos_fs
.temp -40
Vdd vdd 0 3.3
Vg g 0 1.08
Vd d 0 0.1
XP1 d g vdd vdd sg13_hv_pmos w=0.3u l=0.5u
Vd2 d2 0 0.1
XP2 d2 g vdd vdd sg13_hv_pmos w=0.3u l=10u
.control
op
print i(Vd)
print i(Vd2)
.endc
.end
