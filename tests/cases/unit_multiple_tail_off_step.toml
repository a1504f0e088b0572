# Twice the unit tail and one W step of 0.065 um
drive = 1

[pair]
w_um = 1.99
l_um = 0.26

[tail]
w_um = 2.225
l_um = 0.52
