* vddl_sweep_step_at_oe_rise.sp  VDDL sweep with each step at OE's rise
* ---------------------------------------------------------------------------

* The VDDL sweep as first written: VDDL steps as OE rises, and OE is high
* in the first half of each step. At the step that crosses the detector's
* switching level HOLD can rise inside the judged window of that half.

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

* OE at the VDDL level for the first half of each step, after VDDL settles

vgate gate 0 pulse(0 1 {edge} {edge} {edge} {half-2*edge} {period})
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
