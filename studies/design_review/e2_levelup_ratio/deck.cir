* level-up contention ff -40
.lib cornerMOShv.lib mos_ff
.temp -40
Vgn gn 0 0
Vdn dn 0 1.65
XMN dn gn 0 0 sg13_hv_nmos w=1u l=0.6u
Vsp sp 0 3.3
Vdp dp 0 1.65
XMP dp 0 sp sp sg13_hv_pmos w=1u l=0.5u
.control
dc Vgn 0 1.4 0.01
wrdata out_n.txt -i(Vdn)
op
print i(Vdp)
.endc
.end
