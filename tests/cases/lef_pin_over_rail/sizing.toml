drive = 1

[pair]
w_um = 0.3
l_um = 0.26
