.SUBCKT TAP VDD33 VSS
*.PININFO VDD33:B VSS:B
.ENDS
