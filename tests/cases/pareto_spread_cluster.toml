# Targets fall at 100, 175, 250, 325 and 400 ps. 103 is the nearest to both 175 and 250,
# so 250 takes the next free point, 102, rather than 103 twice.
key = "delay_ps"
count = 5
expected = ["p100", "p102", "p103", "p399", "p400"]

[[point]]
name = "p103"
delay_ps = 103

[[point]]
name = "p400"
delay_ps = 400

[[point]]
name = "p101"
delay_ps = 101

[[point]]
name = "p100"
delay_ps = 100

[[point]]
name = "p399"
delay_ps = 399

[[point]]
name = "p102"
delay_ps = 102
