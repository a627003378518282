* continued.spice  a device line split over two lines
.subckt continued A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos
+ l=0.60u w=1.00u
XMP Y A VDD VDD sg13_hv_pmos l=500n w=2.5u
.ends continued
