* XOR2_X1: Y = A ^ B, an output that is not unate in either input
.SUBCKT XOR2_X1 A B Y VDD33 VSS
*.PININFO A:I B:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 B:VDD33 Y:VDD33
*.PINMAX A:3.6 B:3.6 Y:3.6 VDD33:3.6 VSS:0
*.FUNCTION Y=A ^ B
.ENDS
