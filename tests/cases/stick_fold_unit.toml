current_ua = 20.0

[tail]
w_um = 1.0
l_um = 0.52

[load]
w_um = 1.5
l_um = 0.52
