* clamp_bias_dc.sp  Vbias and supply current of esvio_clamp_bias
* ---------------------------------------------------------------------------

* Supply
* The cell takes VDD through its own zero-volt source. gmin is lowered so
* that its conductance carries no share of the supply current.

.options gmin=1e-15
vvdd   vdd 0         {vdd}
vsense vdd vdd_cell  0

xbias vbias vdd_cell 0 esvio_clamp_bias

* Pin load
* 1 nA into and out of the pin, as a meter or the pad's leakage would draw.

ipin 0 vbias dc 0

.control
op
let vbias_v = v(vbias)
let supply_a = i(vsense)
print vbias_v supply_a
alter ipin dc = 1e-9
op
let vbias_in_v = v(vbias)
print vbias_in_v
alter ipin dc = -1e-9
op
let vbias_out_v = v(vbias)
print vbias_out_v
.endc
.end
