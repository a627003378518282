* vddio_first_open_rail_step.sp  open VDD rail after VDDIO steps on
* ---------------------------------------------------------------------------

* VDDIO is on and VDD is held at 0 V by a source, whose current is what
* VDDIO pushes into the rail. A second set has its VDD rail open, loaded only
* by the cells' own wells and gates. The converters have UP at 0 V and VL
* from the VDDIO detector. A third detector at the corner's VDD shows VL
* with both supplies on, for contrast.

* The bench vddio_first with the open rail read at the end of 20 ms from
* all nodes at 0 V, so VDDIO steps on at the start. With only the cells'
* own capacitance on it, the open rail couples up to about 0.28 times VDDIO
* and at the cold corners its leakage does not pull it back within 20 ms.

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
let vg4_v = v(vg4)
let q_drop_v = v(vddio) - v(q)
let vl_powered_drop_v = v(vdd_on) - v(vl_on)
print vl_v vdd_current_a vg4_v q_drop_v vl_powered_drop_v
tran 10u 20m uic
let last = length(time) - 1
let vdd_open_v = abs(v(vdd_open)[last])
let vl_open_v = v(vl_open)[last]
let q_open_drop_v = v(vddio)[last] - v(q_open)[last]
print vdd_open_v vl_open_v q_open_drop_v
.endc
.end
