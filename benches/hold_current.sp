* hold_current.sp  VDD current of the VDDL detector, VDDL present
* ---------------------------------------------------------------------------

* Supplies and inputs
* The detector takes VDD through its own zero-volt source, which reads
* its current apart from the rest of the path.

vvdd    vdd          0            {vdd}
vsense  vdd          vdd_detector 0
vvddl   vddl         0            {vddl}
vdout   dout         0            0
voe     oe           0            0

* Predriver path of one bit

xdetector  hold vdd_detector vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver
cup  up  0 50f
cdn  dn  0 50f
coeh oeh 0 50f

.control
op
let vdd_a = i(vsense)
let hold_v = v(hold)
print vdd_a hold_v
.endc
.end
