* OAI21_X1, written by hand in the form of an extracted netlist; never simulated
.subckt OAI21_X1 A B C Y VDD33 VSS
X0 Y A N1 VSS sg13_hv_nmos w=1u l=0.45u
X1 N1 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 N1 C VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 Y A VDD33 VDD33 sg13_hv_pmos w=0.96u l=0.4u
X4 Y B N2 VDD33 sg13_hv_pmos w=0.96u l=0.4u
X5 N2 C VDD33 VDD33 sg13_hv_pmos w=0.96u l=0.4u
.ends OAI21_X1
