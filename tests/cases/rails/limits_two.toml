[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vref = 0.302}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
params = {vref = 0.302}
