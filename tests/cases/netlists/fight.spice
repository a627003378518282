* fight.spice  an output held by both rails
.subckt fight A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XP1 Y A VDD VDD sg13_hv_nmos l=0.60u w=1.00u
.ends fight
