* gating.sp  settling of UP, DN and OEH with Dout and OE at 40 MHz
* ---------------------------------------------------------------------------

* Stimulus
* Dout toggles at 40 MHz from the third half period on. OE toggles with it
* for four periods and against it for four more, so UP toggles in the first
* part, DN in the second and OEH in both.

.param half = 12.5n  edge = 0.1n  load = 50f

vvdd  vdd  0      {vdd}
vvddl vddl 0      {vddl}
vdout dout 0      pulse(0 {vddl} {2*half}  {edge} {edge} {half-edge} {2*half})
voe   oe   oe_mid pulse(0 {vddl} {2*half}  {edge} {edge} {half-edge} {2*half} 4)
voeb  oe_mid 0    pulse(0 {vddl} {11*half} {edge} {edge} {half-edge} {2*half} 4)

* Predriver path of one bit

xdetector  hold vdd vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver
cup  up  0 {load}
cdn  dn  0 {load}
coeh oeh 0 {load}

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
