# Equal in delay and power, b is worse in area alone
expected = ["a"]

[[point]]
name = "a"
delay_ps = 300
power_uw = 20
area_um2 = 40

[[point]]
name = "b"
delay_ps = 300
power_uw = 20
area_um2 = 41
