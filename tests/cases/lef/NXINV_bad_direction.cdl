.SUBCKT NXINV Y A VDD33 VSS
*.PININFO A:X Y:O VDD33:B VSS:B
.ENDS
