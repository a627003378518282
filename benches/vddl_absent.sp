* vddl_absent.sp  predriver outputs with VDDL at 0 V
* ---------------------------------------------------------------------------

* Supplies and inputs
* VDD and VDDIO rise from 0 V, as at power-up, and the outputs are judged
* once settled. An operating point at VDDL 0 V converges at -40 C only by
* ngspice's transient fallback, since the level-up pairs have no supply on
* their inputs. VDDIO is on as in operation, though no cell here takes it.

.param rise = 10u  settle = 40u  judged = 10u

vvdd   vdd   0 pwl(0 0 {rise} {vdd})
vvddio vddio 0 pwl(0 0 {rise} {vddio})
vvddl  vddl  0 0
vdout  dout  0 0
voe    oe    0 0

* Predriver path of one bit

xdetector  hold vdd vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver
cup  up  0 50f
cdn  dn  0 50f
coeh oeh 0 50f

* Figures over the last part of the run

.tran {rise/100} {rise+settle}
.meas tran oeh_v max v(oeh) from={rise+settle-judged} to={rise+settle}
.meas tran dn_v  max v(dn)  from={rise+settle-judged} to={rise+settle}
.meas tran up_v  min v(up)  from={rise+settle-judged} to={rise+settle}
.meas tran up_drop_v param='vdd-up_v'
.end
