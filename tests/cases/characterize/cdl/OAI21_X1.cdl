* OAI21_X1: Y = !(A & (B | C)) on VDD33
.SUBCKT OAI21_X1 A B C Y VDD33 VSS
*.PININFO A:I B:I C:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 B:VDD33 C:VDD33 Y:VDD33
*.PINMAX A:3.6 B:3.6 C:3.6 Y:3.6 VDD33:3.6 VSS:0
*.FUNCTION Y=!(A & (B | C))
MN0 Y A N1 VSS sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MN1 N1 B VSS VSS sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MN2 N1 C VSS VSS sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MP0 Y A VDD33 VDD33 sg13_hv_pmos m=1 w=0.96u l=0.40u ng=1
MP1 Y B N2 VDD33 sg13_hv_pmos m=1 w=0.96u l=0.40u ng=1
MP2 N2 C VDD33 VDD33 sg13_hv_pmos m=1 w=0.96u l=0.40u ng=1
.ENDS
