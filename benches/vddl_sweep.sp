* vddl_sweep.sp  OEH while VDDL falls from 1.32 V to 0 V, OE toggled
* ---------------------------------------------------------------------------

* Step timing
* VDDL steps while OE is low, and OE is high in the second half of each
* step, so that each VDDL level is judged after the detector has had a half
* step to settle. Near its switching level the detector takes up to about
* 5 us to raise HOLD (extracted cells, fs at -40 C and ss at 125 C); with
* VDDL stepping as OE rises that fell inside the judged window of the OE-high
* half (tests/cases/vddl_sweep_step_at_oe_rise.sp).

.option method=gear
.param steps = 133  top = 1.32  fall = 10m  half = 5u  edge = 1n
.param period = {2*half}

* VDDL staircase
* VDDL is a constant less a staircase, and the staircase a linear ramp less
* a one-step sawtooth, whose edges are the pulse source's breakpoints. Step
* k holds top - k*fall from k*period+edge to (k+1)*period.

vtop  vddl_top  0         {top}
vramp vddl_top  vddl_ramp pwl(0 0 {steps*period} {steps*fall})
vsaw  vddl      vddl_ramp pulse({fall*edge/period} {fall} {edge} {period-edge} {edge} 0 {period})

* OE at the VDDL level for the second half of each step

vgate gate 0 pulse(0 1 {half+edge} {edge} {edge} {half-2*edge} {period})
boe   oe   0 v = v(vddl) * v(gate)
vvdd  vdd  0 {vdd}
vdout dout 0 0

* Predriver path of one bit

xdetector  hold vdd vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver
cup  up  0 50f
cdn  dn  0 50f
coeh oeh 0 50f

* Waveforms for benches/vddl_sweep.py

.tran {half/20} {steps*period}
.meas tran sweep_half_s param='half'
.meas tran sweep_steps  param='steps'

.control
run
set wr_singlescale
set wr_vecnames
wrdata vddl_sweep.txt v(vdd) v(vddl) v(oe) v(oeh) v(hold)
.endc
.end
