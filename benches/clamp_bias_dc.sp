* clamp_bias_dc.sp  Vbias and supply current of esvio_clamp_bias
* ---------------------------------------------------------------------------

* Supply
* The cell takes VDD through its own zero-volt source. The stack runs at
* tens of pA at ss, -40 C, so gmin is lowered to keep its conductance from
* carrying a share of that current.

.options gmin=1e-15
vvdd   vdd 0         {vdd}
vsense vdd vdd_cell  0

xbias vbias vdd_cell 0 esvio_clamp_bias

.control
op
let vbias_v = v(vbias)
let supply_a = i(vsense)
print vbias_v supply_a
.endc
.end
