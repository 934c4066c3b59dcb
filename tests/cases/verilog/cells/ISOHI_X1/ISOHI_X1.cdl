* ISOHI_X1: Y = A | !ISO_N, held high while ISO_N is low
.SUBCKT ISOHI_X1 A ISO_N Y VDD33 VDD12 VSS
*.PININFO A:I ISO_N:I Y:O VDD33:B VDD12:B VSS:B
*.PINDOMAIN A:VDD12 ISO_N:VDD33 Y:VDD33
*.PINMAX A:1.32 ISO_N:3.6 Y:3.6 VDD33:3.6 VDD12:1.32 VSS:0
*.FUNCTION Y=A | !ISO_N
.ENDS
