* nand2.spice  two-input NAND, for the switch-level reader
.subckt nand2 A B Y VDD VSS
XN1 Y A mid VSS sg13_hv_nmos l=0.60u w=1.00u
XN2 mid B VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XP1 Y A VDD VDD sg13_hv_pmos l=0.50u w=2.50u
XP2 Y B VDD VDD sg13_hv_pmos l=0.50u w=2.50u
.ends nand2
