# Targets fall at 100, 200, 300 and 400 ps, and 210 is nearer 200 than 180 is
key = "delay_ps"
count = 4
expected = ["p100", "p210", "p300", "p400"]

[[point]]
name = "p180"
delay_ps = 180

[[point]]
name = "p100"
delay_ps = 100

[[point]]
name = "p260"
delay_ps = 260

[[point]]
name = "p400"
delay_ps = 400

[[point]]
name = "p130"
delay_ps = 130

[[point]]
name = "p300"
delay_ps = 300

[[point]]
name = "p210"
delay_ps = 210
