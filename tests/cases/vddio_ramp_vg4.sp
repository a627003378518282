* vddio_ramp_vg4.sp  VG4 while VDDIO ramps in 1 us with VDD at 0 V
* ---------------------------------------------------------------------------
*
* Both detectors and one converter with UP at 0 V, 20 fF on VG4 for the
* slice's Vg4 buffer. VG4 must stay at 0 V while VL is low.

vvdd   vdd   0 0
vvddio vddio 0 pwl(0 0 1u 0 2u 3.3)

xvddio vl vdd vddio 0 esvio_vddio_detector
xdrive vg4 vl vdd vddio 0 esvio_drive_detector
xconv  0 vl q qb vdd vddio 0 esvio_level_converter
cvg4   vg4 0 20f

.options gmin=1e-15 reltol=1e-4 abstol=1e-14
.control
tran 1n 20u
meas tran vg4_max_v max v(vg4)
.endc
.end
