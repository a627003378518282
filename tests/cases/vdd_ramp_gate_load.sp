* vdd_ramp_gate_load.sp  VDD ramp with VDDL at 0 V and gate loads, ss, -40 C
* ---------------------------------------------------------------------------

* The staircase of the row oeh_vdd_ramp, 300 steps of 11 mV held 1 us
* each, with an hv inverter on each of UP, DN and OEH in place of the
* grounded capacitors. Part of a gate load couples to VDD.

.option method=gear

* Supplies and inputs
bvdd  vdd  0 v = 0.011*min(300, floor(time/1u) + min(1, (time - 1u*floor(time/1u))/1n))
vvddl vddl 0 0
vdout dout 0 0
voe   oe   0 0

* Predriver path of one bit
xdetector  hold vdd vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver

* Next-stage loads
xupn  upb  up  0   0   sg13_hv_nmos l=0.60u w=2.00u
xupp  upb  up  vdd vdd sg13_hv_pmos l=0.50u w=5.00u
xdnn  dnb  dn  0   0   sg13_hv_nmos l=0.60u w=2.00u
xdnp  dnb  dn  vdd vdd sg13_hv_pmos l=0.50u w=5.00u
xoehn oehb oeh 0   0   sg13_hv_nmos l=0.60u w=2.00u
xoehp oehb oeh vdd vdd sg13_hv_pmos l=0.50u w=5.00u

.control
tran 20n 301u
meas tran oeh_max_v max v(oeh)
.endc
.end
