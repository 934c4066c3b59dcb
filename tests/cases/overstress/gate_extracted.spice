* NXGATE, extracted form
.subckt NXGATE G Y VDD12 VDD33 VSS
X0 VDD33 G N VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 Y N VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 Y N VDD12 VDD12 sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 G VDD33 5.196e-17
Cw1 N VSS 1.2778e-16
Cw2 Y VDD12 5.432e-17
.ends NXGATE
