.SUBCKT NXBUF Y A VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
.ENDS
