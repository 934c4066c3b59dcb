.SUBCKT NXINV Y A VDD33 VSS
*.PININFO A:B Y:O VDD33:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MP0 Y A VDD33 VDD33 sg13_hv_pmos m=1 w=2.0u l=450n ng=1
.ENDS
