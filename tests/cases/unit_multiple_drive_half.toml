drive = 1.5

[pair]
w_um = 1.99
l_um = 0.26
