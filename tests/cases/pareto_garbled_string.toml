index = 1
key = "power_uw"

[[point]]
name = "a"
delay_ps = 300
power_uw = 20
area_um2 = 40

[[point]]
name = "b"
delay_ps = 310
power_uw = "19 uW"
area_um2 = 40
