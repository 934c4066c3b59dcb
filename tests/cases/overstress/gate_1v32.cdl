* NXGATE: thin-oxide inverter on a net that a thick-oxide NMOS passes from VDD33, gated at 1.32 V
.SUBCKT NXGATE G Y VDD12 VDD33 VSS
*.PININFO G:I Y:O VDD12:B VDD33:B VSS:B
*.PINDOMAIN G:VDD12 Y:VDD12
*.PINMAX G:1.32 Y:1.32 VDD12:1.32 VDD33:3.6 VSS:0
*.FUNCTION Y=!G
MN0 VDD33 G N VSS sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MN1 Y N VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP1 Y N VDD12 VDD12 sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
.ENDS
