* hv threshold sweep fs 125
.lib cornerMOShv.lib mos_fs
.temp 125
Vgn gn 0 0
Vdn dn 0 0.1
XMN dn gn 0 0 sg13_hv_nmos w=10u l=0.6u
Vgp gp 0 0
Vdp dp 0 -0.1
XMP dp gp 0 0 sg13_hv_pmos w=10u l=0.5u
.control
dc Vgn 0 2 0.002
wrdata out_n_lin.txt -i(Vdn)
alter Vdn dc=3.3
dc Vgn 0 2 0.002
wrdata out_n_sat.txt -i(Vdn)
dc Vgp 0 -2 -0.002
wrdata out_p_lin.txt i(Vdp)
alter Vdp dc=-3.3
dc Vgp 0 -2 -0.002
wrdata out_p_sat.txt i(Vdp)
.endc
.end
