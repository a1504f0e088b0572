includes: one beside the deck, one left for the kit's sourcepath
.include "bench_resistor.spice"
.include bench_elsewhere.spice
vsupply supply 0 {vdd}
xtop supply out bench_resistor r=1k
rbottom out 0 1k
.control
op
let out = v(out)
print out
.endc
.end
