* NXINV, extracted form, with a pull-down of three terminals
.subckt NXINV A Y VDD33 VSS
X0 Y A VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 Y A VDD33 VDD33 sg13_hv_pmos ad=0.3264p pd=2.6u as=0.3264p ps=2.6u w=0.96u l=0.4u pre_layout=0
Cw0 A VDD33 5.196e-17
Cw1 A VSS 5.432e-17
Cw2 A Y 1.1968e-16
.ends NXINV
