# The unit at 5.66 uA that the trees stage kept in the review's search (DR-28)
current_ua = 5.6569

[tail]
w_um = 0.3
l_um = 0.26

[load]
w_um = 0.69
l_um = 0.65
