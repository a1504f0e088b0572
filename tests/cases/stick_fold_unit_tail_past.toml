current_ua = 20.0

[tail]
w_um = 0.66
l_um = 0.52

[load]
w_um = 0.86
l_um = 0.52
