drive = 1

[pair]
w_um = 1.99
l_um = 0.26

[load]
w_um = 1.73
l_um = 0.39
