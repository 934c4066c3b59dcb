* AND2_X1: Y = IN & EN, inputs named IN and EN
.SUBCKT AND2_X1 IN EN Y VDD33 VSS
*.PININFO IN:I EN:I Y:O VDD33:B VSS:B
*.PINDOMAIN IN:VDD33 EN:VDD33 Y:VDD33
*.PINMAX IN:3.6 EN:3.6 Y:3.6 VDD33:3.6 VSS:0
*.FUNCTION Y=IN & EN
.ENDS
