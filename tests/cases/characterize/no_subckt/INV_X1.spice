* a netlist that holds only INV_X2
.subckt INV_X2 A Y VDD33 VSS
X0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u
X1 Y A VDD33 VDD33 sg13_hv_pmos w=1.92u l=0.4u
.ends INV_X2
