index = 2
key = "delay_ps"

[[point]]
name = "a"
delay_ps = 300
power_uw = 20
area_um2 = 40

[[point]]
name = "b"
delay_ps = 310
power_uw = 19
area_um2 = 40

[[point]]
name = "c"
delay_ps = nan
power_uw = 18
area_um2 = 40
