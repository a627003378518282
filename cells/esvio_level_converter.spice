* ---------------------------------------------------------------------------
* esvio_level_converter.spice  UP at VDD level to Q and QB at VDDIO
* ---------------------------------------------------------------------------

.subckt esvio_level_converter UP VL Q QB VDD VDDIO VSS
XMN1 Q UPB VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMN2 QB UP VSS VSS sg13_hv_nmos l=0.60u w=1.00u
XMN3 UPB UP VSS VSS sg13_hv_nmos l=0.60u w=0.50u
XMP4 UPB UP VDD VDD sg13_hv_pmos l=0.50u w=1.00u
XMP1 Q QB VDDIO VDDIO sg13_hv_pmos l=0.50u w=1.00u
XMP2 QB Q VDDIO VDDIO sg13_hv_pmos l=0.50u w=1.00u
XMP3 Q VL VDDIO VDDIO sg13_hv_pmos l=0.50u w=0.30u
.ends esvio_level_converter
