[[corner]]
name = "high"
process = "ff"
vdd = 3.6
temp = 125
params = {vdd12 = 1.4}

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25
params = {vdd12 = 1.2}
