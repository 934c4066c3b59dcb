* NXINV, extracted form, with a pull-down of the made-up kit nokit
.subckt NXINV A Y VDD33 VSS
X0 Y A VSS VSS nokit_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 Y A VDD33 VDD33 sg13_hv_pmos ad=0.3264p pd=2.6u as=0.3264p ps=2.6u w=0.96u l=0.4u pre_layout=0
Cw0 A VDD33 5.196e-17
.ends NXINV
