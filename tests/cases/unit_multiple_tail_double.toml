drive = 1

[pair]
w_um = 1.99
l_um = 0.26

[tail]
w_um = 2.16
l_um = 0.52
