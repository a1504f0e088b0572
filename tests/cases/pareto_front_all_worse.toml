expected = ["a", "c"]

[[point]]
name = "a"
delay_ps = 300
power_uw = 20
area_um2 = 40

[[point]]
name = "b"
delay_ps = 320
power_uw = 22
area_um2 = 45

[[point]]
name = "c"
delay_ps = 280
power_uw = 30
area_um2 = 50
