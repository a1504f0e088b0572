# The unit at 4.76 uA that the trees stage kept in the review's search (DR-28)
current_ua = 4.7568

[tail]
w_um = 0.3
l_um = 0.26

[load]
w_um = 0.69
l_um = 0.65
