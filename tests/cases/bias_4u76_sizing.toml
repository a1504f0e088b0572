# mcml_bias at the 4.76 uA unit: the buffer pair of that unit, 48 segments of 2.33 um for vref 0.302 V, the OTA tail at 1.5 times the unit L
drive = 1

[pair]
w_um = 1.08
l_um = 0.26

[segment]
w_um = 0.5
l_um = 2.33

[cascode]
w_um = 8
l_um = 0.5

[stack_p]
w_um = 4.2
l_um = 0.5

[ota_tail]
w_um = 0.3
l_um = 0.39

[ota_pair]
w_um = 0.8
l_um = 1.04

[mirror_p]
w_um = 5.2
l_um = 0.39

[mirror_n]
w_um = 1
l_um = 1.04

[cap_p]
w_um = 6.92
l_um = 6

[cap_n_upper]
w_um = 7.96
l_um = 6

[cap_n_lower]
w_um = 4.32
l_um = 6

[startup]
w_um = 0.3
l_um = 0.6
