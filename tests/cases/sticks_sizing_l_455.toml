drive = 1

[pair]
w_um = 0.82
l_um = 0.455
