* detectors_dc.sp  VL and VG4 of the detectors with both supplies on
* ---------------------------------------------------------------------------

vvdd   vdd   0 {vdd}
vvddio vddio 0 {vddio}

* VDDIO detector on four converters' VL, and the drive detector

xvddio vl vdd vddio 0 esvio_vddio_detector
xdrive vg4 vl vdd vddio 0 esvio_drive_detector
cvl  vl  0 4f
cvg4 vg4 0 50f

.control
op
let vl_drop_v = v(vdd) - v(vl)
let vg4_drop_v = v(vddio) - v(vg4)
let vdd_current_a = abs(i(vvdd))
let vddio_current_a = abs(i(vvddio))
print vl_drop_v vg4_drop_v vdd_current_a vddio_current_a
.endc
.end
