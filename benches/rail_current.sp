Supply currents of mcml_bias and of each row cell for the rail-current check, each cell on its own supply sensors

* IREF FIXTURE
* The string sets IREF: 48 rppd segments of [segment] in cells/mcml_bias/sizing.toml, twice as many
* as in the swing resistor, which carries two copies of IREF. The fref copy of IREF is drawn
* through the bias cell's own sensor, because in the block the current that IREF sinks comes in
* on the bias cell's supply.
.param w_segment=0.5u l_segment=0.82u
vsupply vdd 0 {vdd}
vref_fix ref_top 0 {vref}
xref1 ref_top ref1 0 rppd w={w_segment} l={l_segment}
xref2 ref1 ref2 0 rppd w={w_segment} l={l_segment}
xref3 ref2 ref3 0 rppd w={w_segment} l={l_segment}
xref4 ref3 ref4 0 rppd w={w_segment} l={l_segment}
xref5 ref4 ref5 0 rppd w={w_segment} l={l_segment}
xref6 ref5 ref6 0 rppd w={w_segment} l={l_segment}
xref7 ref6 ref7 0 rppd w={w_segment} l={l_segment}
xref8 ref7 ref8 0 rppd w={w_segment} l={l_segment}
xref9 ref8 ref9 0 rppd w={w_segment} l={l_segment}
xref10 ref9 ref10 0 rppd w={w_segment} l={l_segment}
xref11 ref10 ref11 0 rppd w={w_segment} l={l_segment}
xref12 ref11 ref12 0 rppd w={w_segment} l={l_segment}
xref13 ref12 ref13 0 rppd w={w_segment} l={l_segment}
xref14 ref13 ref14 0 rppd w={w_segment} l={l_segment}
xref15 ref14 ref15 0 rppd w={w_segment} l={l_segment}
xref16 ref15 ref16 0 rppd w={w_segment} l={l_segment}
xref17 ref16 ref17 0 rppd w={w_segment} l={l_segment}
xref18 ref17 ref18 0 rppd w={w_segment} l={l_segment}
xref19 ref18 ref19 0 rppd w={w_segment} l={l_segment}
xref20 ref19 ref20 0 rppd w={w_segment} l={l_segment}
xref21 ref20 ref21 0 rppd w={w_segment} l={l_segment}
xref22 ref21 ref22 0 rppd w={w_segment} l={l_segment}
xref23 ref22 ref23 0 rppd w={w_segment} l={l_segment}
xref24 ref23 ref24 0 rppd w={w_segment} l={l_segment}
xref25 ref24 ref25 0 rppd w={w_segment} l={l_segment}
xref26 ref25 ref26 0 rppd w={w_segment} l={l_segment}
xref27 ref26 ref27 0 rppd w={w_segment} l={l_segment}
xref28 ref27 ref28 0 rppd w={w_segment} l={l_segment}
xref29 ref28 ref29 0 rppd w={w_segment} l={l_segment}
xref30 ref29 ref30 0 rppd w={w_segment} l={l_segment}
xref31 ref30 ref31 0 rppd w={w_segment} l={l_segment}
xref32 ref31 ref32 0 rppd w={w_segment} l={l_segment}
xref33 ref32 ref33 0 rppd w={w_segment} l={l_segment}
xref34 ref33 ref34 0 rppd w={w_segment} l={l_segment}
xref35 ref34 ref35 0 rppd w={w_segment} l={l_segment}
xref36 ref35 ref36 0 rppd w={w_segment} l={l_segment}
xref37 ref36 ref37 0 rppd w={w_segment} l={l_segment}
xref38 ref37 ref38 0 rppd w={w_segment} l={l_segment}
xref39 ref38 ref39 0 rppd w={w_segment} l={l_segment}
xref40 ref39 ref40 0 rppd w={w_segment} l={l_segment}
xref41 ref40 ref41 0 rppd w={w_segment} l={l_segment}
xref42 ref41 ref42 0 rppd w={w_segment} l={l_segment}
xref43 ref42 ref43 0 rppd w={w_segment} l={l_segment}
xref44 ref43 ref44 0 rppd w={w_segment} l={l_segment}
xref45 ref44 ref45 0 rppd w={w_segment} l={l_segment}
xref46 ref45 ref46 0 rppd w={w_segment} l={l_segment}
xref47 ref46 ref47 0 rppd w={w_segment} l={l_segment}
xref48 ref47 0 0 rppd w={w_segment} l={l_segment}
fref bias_vdd iref vref_fix -1

* BIAS
vbias_vdd vdd bias_vdd 0
vbias_vss bias_vss 0 0
xbias iref bias_vdd bias_vss vrfn vrfp mcml_bias

* BUFFER, INPUTS FULLY SWITCHED
vbuffer_vdd vdd buffer_vdd 0
vbuffer_vss buffer_vss 0 0
vin_a in_a 0 {vdd}
vin_a_n in_a_n 0 {vdd-0.3}
xbuffer in_a in_a_n y y_n buffer_vdd buffer_vss vrfn vrfp mcml_buf_x1

* AND2, BOTH INPUTS HIGH
vand2_vdd vdd and2_vdd 0
vand2_vss and2_vss 0 0
xand2 in_a in_a_n in_a in_a_n z z_n and2_vdd and2_vss vrfn vrfp mcml_and2_x1

* XOR2, BOTH INPUTS HIGH
vxor2_vdd vdd xor2_vdd 0
vxor2_vss xor2_vss 0 0
xxor2 in_a in_a_n in_a in_a_n w w_n xor2_vdd xor2_vss vrfn vrfp mcml_xor2_x1

.control
op
let i_bias = 1e3*i(vbias_vdd)
let i_bias_vss = 1e3*i(vbias_vss)
let i_buffer = 1e3*i(vbuffer_vdd)
let i_buffer_vss = 1e3*i(vbuffer_vss)
let i_and2 = 1e3*i(vand2_vdd)
let i_and2_vss = 1e3*i(vand2_vss)
print i_bias i_bias_vss i_buffer i_buffer_vss
let i_xor2 = 1e3*i(vxor2_vdd)
let i_xor2_vss = 1e3*i(vxor2_vss)
print i_and2 i_and2_vss i_xor2 i_xor2_vss
.endc
.end
