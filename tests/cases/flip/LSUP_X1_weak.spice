* LSUP_X1: Y = A, from the VDD12 domain to the VDD33 domain
.subckt LSUP_X1 A Y VDD12 VDD33 VSS
* input inverter in the VDD12 island
XMN0 AN A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
XMP0 AN A VDD12 VDD12 sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
* pull-downs
XMN1 XB A VSS VSS sg13_hv_nmos m=1 w=0.4u l=0.45u ng=1
XMN2 X AN VSS VSS sg13_hv_nmos m=1 w=1.25u l=0.45u ng=1
* cross-coupled loads, each with a series device gated by its own side's input
XMP1 PB X VDD33 VDD33 sg13_hv_pmos m=1 w=0.3u l=1.0u ng=1
XMP2 XB A PB VDD33 sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
XMP3 P XB VDD33 VDD33 sg13_hv_pmos m=1 w=0.3u l=1.0u ng=1
XMP4 X AN P VDD33 sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
* output inverter
XMN5 Y XB VSS VSS sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
XMP5 Y XB VDD33 VDD33 sg13_hv_pmos m=1 w=0.96u l=0.40u ng=1
.ends
