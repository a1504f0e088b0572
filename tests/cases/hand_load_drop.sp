mcml load device alone, its drop at two currents, for the hand check of a stacked branch's swing

.param v_gate=0.46 w_load=0.95u l_load=0.52u ng_load=2 i_on=11u i_off=0.1u
vsupply vdd 0 {vdd}
vgate gate 0 {v_gate}
vload load_d 0 dc 1.0
xload load_d gate vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}
von on 0 {i_on}
voff off 0 {i_off}

.control
op
set on_value = "$&v(on)"
set off_value = "$&v(off)"
dc vload 0.3 1.2 0.5m
let i_load = i(vload)
let drop = v(vdd) - v(load_d)
meas dc drop_on find drop when i_load=$on_value
meas dc drop_off find drop when i_load=$off_value
let drop_difference = drop_on - drop_off
print drop_difference
.endc
.end
