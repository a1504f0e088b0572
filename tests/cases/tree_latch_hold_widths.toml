# Latch trees at the buffer's unit at ss: the hold pair narrower than the D pair, and the other way round
[weak_hold]
upper = 1.99
lower = 1.99
hold = 0.95

[strong_hold]
upper = 0.95
lower = 1.99
hold = 1.99
