* LSUP_X1: Y = A, from the VDD12 domain to the VDD33 domain
.SUBCKT LSUP_X1 A Y VDD12 VDD33 VSS
*.PININFO A:I Y:O VDD12:B VDD33:B VSS:B
*.PINDOMAIN A:VDD12 Y:VDD33
*.PINMAX A:1.32 Y:3.6 VDD12:1.32 VDD33:3.6 VSS:0
*.FUNCTION Y=A
* input inverter in the VDD12 island
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MP0 AN A VDD12 VDD12 sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* pull-downs
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=1.8u l=0.45u ng=1
MN2 X AN VSS VSS sg13_hv_nmos m=1 w=1.9u l=0.45u ng=1
* XB branch: load gated by X, in series with a device gated by A
MP1 XB X PB VDD33 sg13_hv_pmos m=1 w=0.4u l=0.4u ng=1
MP2 PB A VDD33 VDD33 sg13_hv_pmos m=1 w=0.4u l=0.4u ng=1
* X branch: load gated by XB, in series with a device gated by AN
MP3 P XB VDD33 VDD33 sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MP4 X AN P VDD33 sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
* output inverter
MN5 Y XB VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MP5 Y XB VDD33 VDD33 sg13_hv_pmos m=1 w=0.6u l=0.40u ng=1
.ENDS
