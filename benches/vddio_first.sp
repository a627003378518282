* vddio_first.sp  detectors and a converter while VDDIO precedes VDD
* ---------------------------------------------------------------------------

* VDDIO is on and VDD is held at 0 V by a source, whose current is what
* VDDIO pushes into the rail. A second set has its VDD rail open, loaded only
* by the cells' own wells and gates. The converters have UP at 0 V and VL
* from the VDDIO detector. A third detector at the corner's VDD shows VL
* with both supplies on, for contrast.

* Both rails are read at the operating point, where the open rail settles
* where its junction leakages balance, which the default gmin would swamp.
* Stepped up from 0 V with only the cells' own capacitance on it, the open
* rail couples up far more (tests/cases/vddio_first_open_rail_step.sp).

.option gmin=1e-15
vvdd    vdd    0 0
vvddio  vddio  0 {vddio}
vvdd_on vdd_on 0 {vdd}

* VDD held at 0 V
xvddio vl vdd vddio 0 esvio_vddio_detector
xdrive vg4 vl vdd vddio 0 esvio_drive_detector
xconv  0 vl q qb vdd vddio 0 esvio_level_converter
cvl  vl  0 4f
cvg4 vg4 0 50f

* VDD open
xvddio_open vl_open vdd_open vddio 0 esvio_vddio_detector
xdrive_open vg4_open vl_open vdd_open vddio 0 esvio_drive_detector
xconv_open  0 vl_open q_open qb_open vdd_open vddio 0 esvio_level_converter

* Both supplies on
xvddio_on vl_on vdd_on vddio 0 esvio_vddio_detector

.control
op
let vl_v = v(vl)
let vdd_current_a = abs(i(vvdd))
let vdd_open_v = abs(v(vdd_open))
let vl_open_v = v(vl_open)
let vg4_v = v(vg4)
let q_drop_v = v(vddio) - v(q)
let q_open_drop_v = v(vddio) - v(q_open)
let vl_powered_drop_v = v(vdd_on) - v(vl_on)
print vl_v vdd_current_a vdd_open_v vl_open_v vg4_v q_drop_v q_open_drop_v vl_powered_drop_v
.endc
.end
