# Two cells' output levels at one corner, lowest VOL and highest VOH, unequal at both ends
[[view]]
cell = "mcml_buf_x1"
levels = [0.8950, 1.1960]

[[view]]
cell = "mcml_and2_x1"
levels = [0.9010, 1.2000]
