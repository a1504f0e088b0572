current_ua = "19.03 uA"

[tail]
w_um = "1.08"
l_um = 0.52

[load]
w_um = 1.73
