Rail current figures whose buffer VSS sensor reads 12 % under its VDD sensor
vsupply vdd 0 {vdd}
rload vdd 0 1k

.control
op
let i_bias = 0.0513
let i_bias_vss = 0.0513
let i_buffer = 0.0114
let i_buffer_vss = 0.0100
let i_and2 = 0.0114
let i_and2_vss = 0.0114
let i_xor2 = 0.0114
let i_xor2_vss = 0.0114
print i_bias i_bias_vss i_buffer i_buffer_vss
print i_and2 i_and2_vss i_xor2 i_xor2_vss
.endc
.end
