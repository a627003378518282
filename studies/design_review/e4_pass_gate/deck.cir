* pass device ff 125
.lib cornerMOShv.lib mos_ff
.temp 125
Vdd vdd 0 0
Vio vio 0 0.0
Vpad pad 0 3.3
Vgate gate 0 0
XNPASS pad gate inner 0 sg13_hv_nmos w=2u l=0.6u
XPKEEP inner out vio vio sg13_hv_pmos w=0.5u l=1u
XPINV out inner vio vio sg13_hv_pmos w=1u l=0.5u
XNINV out inner 0 0 sg13_hv_nmos w=1u l=0.6u
.control
op
print -i(Vpad) v(inner) v(out) i(Vio)
.endc
.end
