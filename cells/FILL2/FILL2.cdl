* FILL2: rails, NWell band and ThickGateOx over 2 sites
.SUBCKT FILL2 VDD33 VSS
*.PININFO VDD33:B VSS:B
*.PINMAX VDD33:3.6 VSS:0
.ENDS
