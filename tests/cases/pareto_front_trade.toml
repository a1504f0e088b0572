# Each point is better in a different objective, so both stay
expected = ["a", "b"]

[[point]]
name = "a"
delay_ps = 300
power_uw = 25
area_um2 = 40

[[point]]
name = "b"
delay_ps = 350
power_uw = 20
area_um2 = 40
