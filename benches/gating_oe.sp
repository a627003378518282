* gating_oe.sp  settling of UP, DN and OEH with OE at 40 MHz and Dout held
* ---------------------------------------------------------------------------

* Stimulus
* OE toggles at 40 MHz from the third half period on while Dout holds 0;
* Dout rises halfway through the tenth half period, while OE is low, and
* holds 1 to the end. So DN toggles in the first part and UP in the second,
* each only through OE, and OEH in both. The edge of OE that a predriver
* then follows is the OE level-up's own, with nothing from Dout to help it.

.param half = 12.5n  edge = 0.1n  load = 50f

vvdd  vdd  0      {vdd}
vvddl vddl 0      {vddl}
vdout dout 0      pwl(0 0 {9.5*half} 0 {9.5*half+edge} {vddl})
voe   oe   0      pulse(0 {vddl} {2*half}  {edge} {edge} {half-edge} {2*half})

* Predriver paths of the four bits of esvio_port4
* One OE level-up drives the OE inputs of four predrivers, as in
* block/esvio_port4.v; each bit has its own Dout level-up. Bit 0 is judged.

xdetector   hold vdd vddl 0 esvio_vddl_detector
xlevel_oe   oe   hold oe_high    vdd vddl 0 esvio_level_up
xlevel_d0   dout hold dout_high0 vdd vddl 0 esvio_level_up
xlevel_d1   dout hold dout_high1 vdd vddl 0 esvio_level_up
xlevel_d2   dout hold dout_high2 vdd vddl 0 esvio_level_up
xlevel_d3   dout hold dout_high3 vdd vddl 0 esvio_level_up
xpredriver0 dout_high0 oe_high up  dn  oeh  vdd 0 esvio_predriver
xpredriver1 dout_high1 oe_high up1 dn1 oeh1 vdd 0 esvio_predriver
xpredriver2 dout_high2 oe_high up2 dn2 oeh2 vdd 0 esvio_predriver
xpredriver3 dout_high3 oe_high up3 dn3 oeh3 vdd 0 esvio_predriver
cup   up   0 {load}
cdn   dn   0 {load}
coeh  oeh  0 {load}
cup1  up1  0 {load}
cdn1  dn1  0 {load}
coeh1 oeh1 0 {load}
cup2  up2  0 {load}
cdn2  dn2  0 {load}
coeh2 oeh2 0 {load}
cup3  up3  0 {load}
cdn3  dn3  0 {load}
coeh3 oeh3 0 {load}

* Waveforms for benches/gating.py

.tran 20p {18*half} 0 20p
.meas tran gating_half_s param='half'

.control
run
set wr_singlescale
set wr_vecnames
wrdata gating.txt v(vdd) v(vddl) v(dout) v(oe) v(up) v(dn) v(oeh)
.endc
.end
