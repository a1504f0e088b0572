index = 0
key = "area_um2"

[[point]]
name = "a"
delay_ps = 300
power_uw = 20
area_um2 = true
