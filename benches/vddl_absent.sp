* vddl_absent.sp  predriver outputs with VDDL at 0 V
* ---------------------------------------------------------------------------

* Supplies and inputs
* VDDIO is on as in operation, though no cell of this bench takes it.

vvdd   vdd   0 {vdd}
vvddio vddio 0 {vddio}
vvddl  vddl  0 0
vdout  dout  0 0
voe    oe    0 0

* Predriver path of one bit

xdetector  hold vdd vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver
cup  up  0 50f
cdn  dn  0 50f
coeh oeh 0 50f

.control
op
let oeh_v = v(oeh)
let up_drop_v = v(vdd) - v(up)
let dn_v = v(dn)
print oeh_v up_drop_v dn_v
.endc
.end
