* INV_X1 with both gates on VSS, so its output never leaves VDD33
.subckt INV_X1 A Y VDD33 VSS
X0 Y VSS VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y VSS VDD33 VDD33 sg13_hv_pmos w=0.96u l=0.4u
Cw0 A VSS 1f
.ends INV_X1
