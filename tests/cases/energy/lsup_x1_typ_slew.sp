* sg13g2_inv_1 into the A capacitance of LSUP_X1 at the typical corner, beside the energy bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include LSUP_X1.spice
.include sg13g2_inv_1.spice

vdd33 vdd33 0 3.3
vdd12 vdd12 0 1.2
vramp ramp 0 pwl(0 0 0.5n 0 0.6n 1.2 5.5n 1.2 5.6n 0)

* LSUP_X1 as the load, for the charge into A between 20 and 80 % of each edge
xload a ramp vdd12 0 sg13g2_inv_1
vsense a a_pin 0
xdut a_pin y vdd12 vdd33 0 LSUP_X1
cy y 0 10f

* Plain capacitors of that charge over 0.72 V
* They hold the edge charge measured by this deck on commit 00e8fab. The typical Liberty's 7.34 fF
* is not used, because it also counts the charge that A takes after its edge, when the shifter's
* own nodes switch, and it makes both slews 14 to 20 % slower than the bench's.
xrise a_rise ramp vdd12 0 sg13g2_inv_1
crise a_rise 0 5.25f
xfall a_fall ramp vdd12 0 sg13g2_inv_1
cfall a_fall 0 5.40f

.control
tran 2p 10.3n

* Edge charge as capacitance (fF)
let charge = integ(i(vsense))
meas tran q_fall_80 find charge when v(a)=0.96 fall=1
meas tran q_fall_20 find charge when v(a)=0.24 fall=1
meas tran q_rise_20 find charge when v(a)=0.24 rise=1
meas tran q_rise_80 find charge when v(a)=0.96 rise=1
let edge_rise_ff = (q_rise_80 - q_rise_20) / 0.72 * 1e15
let edge_fall_ff = (q_fall_80 - q_fall_20) / 0.72 * 1e15
let plain_rise_ff = @crise[capacitance] * 1e15
let plain_fall_ff = @cfall[capacitance] * 1e15
print edge_rise_ff edge_fall_ff plain_rise_ff plain_fall_ff

* Slews, 20 to 80 %, by named edge
meas tran plain_rise trig v(a_rise) val=0.24 rise=1 targ v(a_rise) val=0.96 rise=1
meas tran plain_fall trig v(a_fall) val=0.96 fall=1 targ v(a_fall) val=0.24 fall=1
meas tran load_rise trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
meas tran load_fall trig v(a) val=0.96 fall=1 targ v(a) val=0.24 fall=1
.endc
.end
