current_ua = 19.03

[tail]
w_um = 1.99
l_um = 0.52

[load]
w_um = 1.99
l_um = 0.52
