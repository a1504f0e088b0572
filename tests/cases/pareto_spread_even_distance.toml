# The middle target of 200 ps lies 10 ps from both 190 and 210, and the faster wins
key = "delay_ps"
count = 3
expected = ["p100", "p190", "p300"]

[[point]]
name = "p210"
delay_ps = 210

[[point]]
name = "p100"
delay_ps = 100

[[point]]
name = "p300"
delay_ps = 300

[[point]]
name = "p190"
delay_ps = 190
