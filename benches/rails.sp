* rails.sp  rail current of the tap and fillers
* ---------------------------------------------------------------------------

vtap    vdd_tap    0 {vdd}
vfill_1 vdd_fill_1 0 {vdd}
vfill_2 vdd_fill_2 0 {vdd}
vfill_4 vdd_fill_4 0 {vdd}
xtap    vdd_tap    0 esvio_tap
xfill_1 vdd_fill_1 0 esvio_fill_1
xfill_2 vdd_fill_2 0 esvio_fill_2
xfill_4 vdd_fill_4 0 esvio_fill_4

.control
op
let tap_current_a = -i(vtap)
let fill_1_current_a = -i(vfill_1)
let fill_2_current_a = -i(vfill_2)
let fill_4_current_a = -i(vfill_4)
print tap_current_a fill_1_current_a fill_2_current_a fill_4_current_a
.endc
.end
