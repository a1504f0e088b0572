# Raw transient figures of an AND2 whose two inputs have unequal rise time over delay
# A: 500 / 410 = 1.2195 and B: 900 / 555 = 1.6216, then the same with A and B exchanged
[b_larger]
delay_a_rise_ps = 400.0
delay_a_fall_ps = 420.0
rise_a_ps = 500.0
delay_b_rise_ps = 550.0
delay_b_fall_ps = 560.0
rise_b_ps = 900.0

[a_larger]
delay_a_rise_ps = 550.0
delay_a_fall_ps = 560.0
rise_a_ps = 900.0
delay_b_rise_ps = 400.0
delay_b_fall_ps = 420.0
rise_b_ps = 500.0
