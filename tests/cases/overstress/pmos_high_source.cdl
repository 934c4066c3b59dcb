* NXPMOS: a PMOS channel between a net at VDD33 and a net at VDD12, the higher one on its source
.SUBCKT NXPMOS A Y VDD12 VDD33 VSS
*.PININFO A:I Y:O VDD12:B VDD33:B VSS:B
*.PINDOMAIN A:VDD12 Y:VDD12
*.PINMAX A:1.32 Y:1.32 VDD12:1.32 VDD33:3.6 VSS:0
*.FUNCTION Y=!A
R0 LOW VDD12 1k
R1 VDD33 HIGH 1k
MP0 LOW VSS HIGH VDD33 sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MN1 Y A LOW VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP1 Y A VDD12 VDD12 sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
.ENDS
