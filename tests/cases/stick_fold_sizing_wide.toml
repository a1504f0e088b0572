drive = 1

[pair]
w_um = 2.5
l_um = 0.26
