* NXINV, the pull-down back on sg13_hv_nmos
.SUBCKT NXINV A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33
*.PINMAX A:3.6 Y:3.6 VDD33:3.6 VSS:0
*.FUNCTION Y=!A
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MP0 Y A VDD33 VDD33 sg13_hv_pmos m=1 w=0.96u l=0.40u ng=1
.ENDS
