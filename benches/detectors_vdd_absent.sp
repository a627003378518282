* detectors_vdd_absent.sp  VL, VG4 and the VDD rail while VDDIO precedes VDD
* ---------------------------------------------------------------------------

* VDDIO is swept over every mode from 1.104 V to 3.3 V. The first pair of
* detectors has VDD held at 0 V by a source, whose current is what VDDIO
* pushes into the rail. The second pair has its VDD rail open, loaded only
* by the detectors' own wells and gates.

* The open rail settles where its junction leakages balance, which the
* default gmin would swamp.

.option gmin=1e-15
vvdd   vdd   0 0
vvddio vddio 0 3.3

xvddio vl vdd vddio 0 esvio_vddio_detector
xdrive vg4 vl vdd vddio 0 esvio_drive_detector
xvddio_open vl_open vdd_open vddio 0 esvio_vddio_detector
xdrive_open vg4_open vl_open vdd_open vddio 0 esvio_drive_detector
cvl      vl      0 4f
cvg4     vg4     0 50f
cvl_open vl_open 0 4f
cvg4_open vg4_open 0 50f

.dc vvddio 1.104 3.3 0.004

.control
run
let vl_max_v = vecmax(v(vl))
let vg4_max_v = vecmax(v(vg4))
let vdd_current_max_a = vecmax(abs(i(vvdd)))
let vdd_open_max_v = vecmax(abs(v(vdd_open)))
let vl_open_max_v = vecmax(v(vl_open))
let vg4_open_max_v = vecmax(v(vg4_open))
print vl_max_v vg4_max_v vdd_current_max_a vdd_open_max_v vl_open_max_v vg4_open_max_v
.endc
.end
