* ISOLO_X1: Y = A & !ISO, held low while ISO is asserted
.SUBCKT ISOLO_X1 A ISO Y VDD33 VDD12 VSS
*.PININFO A:I ISO:I Y:O VDD33:B VDD12:B VSS:B
*.PINDOMAIN A:VDD12 ISO:VDD33 Y:VDD33
*.PINMAX A:1.32 ISO:3.6 Y:3.6 VDD33:3.6 VDD12:1.32 VSS:0
*.FUNCTION Y=A & !ISO
.ENDS
