* NXINV, the header lines stand before the subcircuit
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33
*.PINMAX A:3.6 Y:3.6 VDD33:3.6 VSS:0
*.FUNCTION Y=!A
.SUBCKT NXINV A Y VDD33 VSS
.ENDS
