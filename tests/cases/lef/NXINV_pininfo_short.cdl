.SUBCKT NXINV Y A VDD33 VSS
*.PININFO A:I Y:O VDD33:B
.ENDS
