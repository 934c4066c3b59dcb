* TAP: ties the VDD33 NWell band and the substrate of its row
.SUBCKT TAP VDD33 VSS
*.PININFO VDD33:B VSS:B
*.PINMAX VDD33:3.6 VSS:0
.ENDS
