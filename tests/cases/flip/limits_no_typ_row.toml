kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25
params = {vdd12 = 1.2}

[[spec]]
name = "lsup_x1_delay_slow"
figure = "lsup_x1_timing.delay_ns"
max = 1.2
unit = "ns"
corners = ["slow", "cold", "skew"]

[[spec]]
name = "lsup_x1_energy_vdd33"
figure = "lsup_x1_energy.vdd33_fj"
max = 200
unit = "fJ"

[[spec]]
name = "lsup_x1_energy_vdd33_goal"
figure = "lsup_x1_energy.vdd33_fj"
max = 120
unit = "fJ"

[[spec]]
name = "lsup_x1_energy_vdd12"
figure = "lsup_x1_energy.vdd12_fj"
max = 15
unit = "fJ"
