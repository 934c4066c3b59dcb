[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
params = {vdd12 = high}
