* NXINV, extracted form, cut short
.subckt NXINV A Y VDD33 VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
