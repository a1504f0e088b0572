# The planted sizings are steps off this unit, which stays put while cells/unit.toml is resized
current_ua = 19.03

[tail]
w_um = 1.08
l_um = 0.52

[load]
w_um = 1.73
l_um = 0.52
