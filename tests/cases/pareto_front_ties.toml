# Two equal points dominate neither each other, so both stay
expected = ["a", "b"]

[[point]]
name = "a"
delay_ps = 300
power_uw = 20
area_um2 = 40

[[point]]
name = "b"
delay_ps = 300
power_uw = 20
area_um2 = 40

[[point]]
name = "c"
delay_ps = 310
power_uw = 21
area_um2 = 40
