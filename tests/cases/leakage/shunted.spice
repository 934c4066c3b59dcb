* INV_X1 with 10 Mohm from VDD33 to VSS, so 360 nA at 3.6 V
.subckt INV_X1 A Y VDD33 VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD33 VDD33 sg13_hv_pmos w=0.96u l=0.4u
Rshunt VDD33 VSS 10meg
.ends INV_X1
