* latch.spice  cross-coupled inverters, both states legal
.subckt latch Q QB VDD VSS
XN1 Q QB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XP1 Q QB VDD VDD sg13_hv_pmos l=0.50u w=2.50u
XN2 QB Q VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XP2 QB Q VDD VDD sg13_hv_pmos l=0.50u w=2.50u
.ends latch
