* INV_X1 devices alone and off at Vds = {vdd} V, with models filled in by tests/test_leakage.py
{models}

* The devices keep the kit's pre_layout=1, where the extracted ones carry pre_layout=0.
* The PMOS overlap differs, so its off current reads about 5 % above the extracted one.

* NMOS of state A=0: drain at VDD33, gate, source and bulk at VSS
xn nd 0 0 0 sg13_hv_nmos w=1u l=0.45u
vn nd 0 {vdd}

* PMOS of state A=1: source and bulk at VDD33, gate at VDD33 from its own source, drain at VSS
xp 0 pg ps ps sg13_hv_pmos w=0.96u l=0.40u
vp ps 0 {vdd}
vg pg 0 {vdd}

.control
op
let nmos_na = -i(vn) * 1e9
let pmos_na = -i(vp) * 1e9
print nmos_na
print pmos_na
.endc
.end
