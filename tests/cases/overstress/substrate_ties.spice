* NXINV, extracted form, with the floating substrate and well ties of the extractor
.subckt NXINV A Y VDD33 VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 Y A VDD33 VDD33 sg13_hv_pmos ad=0.3264p pd=2.6u as=0.3264p ps=2.6u w=0.96u l=0.4u pre_layout=0
Cw0 VDD33 untied_substrate 5.02e-17
Cw1 VDD33 well_n0_44_2_9 2.639e-17
Rfloat0 untied_substrate 0 1e15
Rfloat1 well_n0_44_2_9 0 1e15
Rsubstrate untied_substrate 0 1m
.ends NXINV
