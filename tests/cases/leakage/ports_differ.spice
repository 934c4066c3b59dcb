* INV_X1 whose output port is named OUT
.subckt INV_X1 A OUT VDD33 VSS
X0 OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 OUT A VDD33 VDD33 sg13_hv_pmos w=0.96u l=0.4u
.ends INV_X1
