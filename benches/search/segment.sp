Resistance of one rppd segment of the swing resistor

.param w_segment=0.5u l_segment=2.8u
vforce top 0 0.1
xsegment top 0 0 rppd w={w_segment} l={l_segment}

.control
op
let r_segment = 0.1/abs(i(vforce))
print r_segment
.endc
.end
