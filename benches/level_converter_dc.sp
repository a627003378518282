* level_converter_dc.sp  Q and QB levels of esvio_level_converter
* ---------------------------------------------------------------------------

vvdd   vdd   0 {vdd}
vvddio vddio 0 {vddio}

* UP low and UP high, VL at VDD as in operation
xlow  0   vdd q0 qb0 vdd vddio 0 esvio_level_converter
xhigh vdd vdd q1 qb1 vdd vddio 0 esvio_level_converter
cq0  q0  0 50f
cqb0 qb0 0 50f
cq1  q1  0 50f
cqb1 qb1 0 50f

.control
op
let q_low_v = v(q0)
let qb_high_drop_v = v(vddio) - v(qb0)
let q_high_drop_v = v(vddio) - v(q1)
let qb_low_v = v(qb1)
print q_low_v qb_high_drop_v q_high_drop_v qb_low_v
.endc
.end
