* LSUP_X1 flip at the slow corner, by explicit edges, beside the flip bench
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.temp 125
.include LSUP_X1.spice
.include sg13g2_inv_1.spice

vdd33 vdd33 0 3.0
vdd12 vdd12 0 1.08
vdriver vdriver 0 1.08
vstep step 0 pulse(0 1.08 1n 0.1n 0.1n 9.9n 20n)
xdriver a step vdriver 0 sg13g2_inv_1
xdut a y vdd12 vdd33 0 LSUP_X1
cy y 0 10f

* A falls at the first edge of the step and rises at the second
.control
tran 2p 21n
meas tran y_fall trig v(a) val=0.54 fall=1 targ v(y) val=1.5 fall=1
meas tran y_rise trig v(a) val=0.54 rise=1 targ v(y) val=1.5 rise=1
.endc
.end
