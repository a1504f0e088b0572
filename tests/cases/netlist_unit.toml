current_ua = 20.0

[tail]
w_um = 1.08
l_um = 0.52

[load]
w_um = 1.73
l_um = 0.39
