* LSUP_X1 in the form of an extracted netlist: numbered devices, an unlabelled AN, drain and source as found
.subckt LSUP_X1 A Y VDD12 VDD33 VSS
X0 a_17_40# A VDD12 VDD12 sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X1 VSS A a_17_40# VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X2 XB A VSS VSS sg13_hv_nmos ad=0.4p pd=2.2u as=0.4p ps=2.2u w=1.9u l=0.45u
X3 VSS a_17_40# X VSS sg13_hv_nmos ad=0.4p pd=2.2u as=0.4p ps=2.2u w=1.9u l=0.45u
X4 a_90_300# X VDD33 VDD33 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u
X5 XB A a_90_300# VDD33 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u
X6 a_150_300# XB VDD33 VDD33 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u
X7 X a_17_40# a_150_300# VDD33 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u
X8 Y XB VSS VSS sg13_hv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=0.6u l=0.45u
X9 Y XB VDD33 VDD33 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u
Cw0 XB VSS 3.1e-16
Cw1 X VSS 2.9e-16
.ends LSUP_X1
