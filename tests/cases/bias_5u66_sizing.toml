# mcml_bias at the 5.66 uA unit: the buffer pair of that unit, segments of 1.915 um for vref 0.302 V (a reference string of 48 and an Rsw of 24), the OTA tail at 1.5 times the unit L, the other devices as drawn at 11.31 uA
drive = 1

[pair]
w_um = 1.08
l_um = 0.26

[segment]
w_um = 0.5
l_um = 1.915

[cascode]
w_um = 4
l_um = 0.5

[stack_p]
w_um = 2.1
l_um = 0.5

[ota_tail]
w_um = 0.3
l_um = 0.39

[ota_pair]
w_um = 0.8
l_um = 1.04

[mirror_p]
w_um = 3.46
l_um = 0.26

[mirror_n]
w_um = 1
l_um = 1.04

[cap_p]
w_um = 3.46
l_um = 12

[cap_n_upper]
w_um = 3.98
l_um = 12

[cap_n_lower]
w_um = 2.16
l_um = 12

[startup]
w_um = 0.3
l_um = 0.6
