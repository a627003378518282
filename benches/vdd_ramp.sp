* vdd_ramp.sp  highest OEH while VDD ramps with VDDL at 0 V
* ---------------------------------------------------------------------------

* Staircase timing
* Each step dwells 100 us. At 125 C the figure moves by less than 5% from
* 50 us to 1 ms per step and matches a DC sweep, so every step is settled
* where subthreshold currents decide OEH. At -40 C a DC sweep is decided by
* currents under 1 fA, which move a 1 fF node by only 0.1 mV in one dwell.

.param steps = 300  top = 3.3  dwell = 100u  edge = 1n
.param rise = {top/steps}

* VDD staircase
* A linear ramp less a one-step sawtooth gives a staircase whose edges are
* the pulse source's breakpoints. Step k holds k*rise from k*dwell+edge to
* (k+1)*dwell.

vramp vdd_ramp 0        pwl(0 0 {(steps+1)*dwell} {(steps+1)*rise})
vsaw  vdd_ramp vdd      pulse({rise*edge/dwell} {rise} {edge} {dwell-edge} {edge} 0 {dwell})
vvddl vddl     0        0
vdout dout     0        0
voe   oe       0        0

* Predriver path of one bit

xdetector  hold vdd vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver
cup  up  0 50f
cdn  dn  0 50f
coeh oeh 0 50f

* Figures
* The row fixes the ramp at 0 V to 3.3 V at every corner, so the corner's
* VDD only marks the step where oeh_at_vdd_v is read.

.tran {dwell/20} {(steps+1)*dwell}
.meas tran oeh_max_v    max  v(oeh)
.meas tran oeh_at_vdd_v find v(oeh) at={(floor(vdd/rise+0.5)+1)*dwell}
.end
