* detectors_ramp.sp  VDDIO current of the detectors while VDD ramps
* ---------------------------------------------------------------------------

* VDDIO is on and VDD passes from 0 V to the corner's VDD and back, in
* steps of 0.03% of it, as in a slow power-up or power-down in either supply
* order. MN2's source on VL gives the drive detector about 2 mV of
* hysteresis, so both directions are swept. Both detectors take VDDIO
* through one source, the VDDIO detector's VL drives the drive detector.

.options gmin=1e-15
vramp  ramp  0 0
evdd   vdd   0 ramp 0 {vdd}
vvddio vddio 0 {vddio}

xvddio vl vdd vddio 0 esvio_vddio_detector
xdrive vg4 vl vdd vddio 0 esvio_drive_detector

.control
dc vramp 0 1 0.0003
let rising_a = vecmax(abs(i(vvddio)))
dc vramp 1 0 -0.0003
let falling_a = vecmax(abs(i(vvddio)))
let ramp_vddio_current_a = max(dc1.rising_a, falling_a)
print ramp_vddio_current_a
.endc
.end
