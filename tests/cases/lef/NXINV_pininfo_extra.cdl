.SUBCKT NXINV Y A VDD33 VSS
*.PININFO A:I B:I Y:O VDD33:B VSS:B
.ENDS
