# Transient figures of a point whose delays sit exactly at t_required (72 ps at tt, 113 ps at ss)
[at_limit.tt]
delay_ps = 72.0
[at_limit.ss]
delay_ps = 113.0

[tt_past.tt]
delay_ps = 72.001
[tt_past.ss]
delay_ps = 113.0

[ss_past.tt]
delay_ps = 72.0
[ss_past.ss]
delay_ps = 113.001

[no_delay.tt]
delay_ps = 72.0
[no_delay.ss]
