* NXINV, device lines with a kit resistor in the unknown unit q
.SUBCKT NXINV A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33
*.PINMAX A:3.6 Y:3.6 VDD33:3.6 VSS:0
*.FUNCTION Y=!A
MN0 Y A VSS VSS sg13_hv_nmos m=2 w=1e-6 l=450n ng=2

XP0 Y A VDD33 VDD33 / sg13_hv_pmos m=1 w=0.96u l=0.40u ng=1
XR0 Y Y1 VSS rppd w=0.5u l=2q
R1 Y1 VDD33 rhigh w=0.5u l=1u
R2 Y1 VSS 1meg
XC0 A VSS cap_cmim w=5u l=5u
C1 A VSS 37.5f
.ENDS
