index = 0
key = "area_um2"

[[point]]
name = "a"
delay_ps = 300
power_uw = 20

[[point]]
name = "b"
delay_ps = 310
power_uw = 19
area_um2 = 40
