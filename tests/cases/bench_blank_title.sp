

.param r_top=1k r_bottom=1k
vsupply supply 0 {vdd}
xtop supply out bench_resistor r={r_top}
rbottom out 0 {r_bottom}

.control
op
let out = v(out)
print out
.endc
.end
