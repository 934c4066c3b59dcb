* Pin cases of the energy bench

.SUBCKT NXINV A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33
.ENDS

.SUBCKT NXLSUP A Y VDD12 VDD33 VSS
*.PININFO A:I Y:O VDD12:B VDD33:B VSS:B
*.PINDOMAIN A:VDD12 Y:VDD33
.ENDS

.SUBCKT NXNAND2 A B Y VDD33 VSS
*.PININFO A:I B:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 B:VDD33 Y:VDD33
.ENDS

.SUBCKT NXINV_NO_PINDOMAIN A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
.ENDS

.SUBCKT NXINV_GARBLED_ENTRY A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A=VDD33 Y:VDD33
.ENDS

.SUBCKT NXINV_UNKNOWN_DOMAIN A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD5 Y:VDD33
.ENDS

.SUBCKT NXINV_MISSING_ENTRY A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33
.ENDS

.SUBCKT NXINV_TWICE A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33
*.PINDOMAIN A:VDD33
.ENDS

.SUBCKT NXINV_FOREIGN_DOMAIN A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD12 Y:VDD33
.ENDS

.SUBCKT NXINV_NOT_A_PORT A Y VDD33 VSS
*.PININFO A:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33 B:VDD33
.ENDS

.SUBCKT NXINV_NO_PININFO A Y VDD33 VSS
*.PINDOMAIN A:VDD33 Y:VDD33
.ENDS

.SUBCKT NXINV_NO_DIRECTION A Y VDD33 VSS
*.PININFO A:I VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33
.ENDS

.SUBCKT NXINV_TWO_OUTPUTS A Y Z VDD33 VSS
*.PININFO A:I Y:O Z:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 Y:VDD33 Z:VDD33
.ENDS

.SUBCKT NAND2_X1 A B Y VDD33 VSS
*.PININFO A:I B:I Y:O VDD33:B VSS:B
*.PINDOMAIN A:VDD33 B:VDD33 Y:VDD33
.ENDS
