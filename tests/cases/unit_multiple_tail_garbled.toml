drive = 1

[tail]
w_um = "2.16 um"
