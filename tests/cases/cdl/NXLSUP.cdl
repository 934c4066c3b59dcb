* NXLSUP: level shifter from VDD12 up to VDD33, header lines continued with +
.SUBCKT NXLSUP A Y VDD33
+ VDD12 VSS
*.PININFO A:i Y:o VDD33:B
+ VDD12:B VSS:B
*.PINDOMAIN A:VDD12 Y:VDD33
*.PINMAX A:1.32 Y:3.6 VDD33:3.6 VDD12:1.32 VSS:0
*.FUNCTION Y = A
.ENDS
