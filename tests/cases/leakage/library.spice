* INV_X1 and TAP, written by hand from their schematics, without parasitics
.subckt INV_X1 A Y VDD33 VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD33 VDD33 sg13_hv_pmos w=0.96u l=0.4u
.ends INV_X1

.subckt TAP VDD33 VSS
.ends TAP
