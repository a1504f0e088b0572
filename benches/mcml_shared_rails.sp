mcml_bias with mcml_buf_x1, mcml_and2_x1, mcml_xor2_x1 in every input state on one pair of bias rails

* Written by python -m best_tail.trees shared mcml_buf_x1 mcml_and2_x1 mcml_xor2_x1 --out benches/mcml_shared_rails.sp

* IREF FIXTURE
* The reference string sets IREF: 48 rppd segments of the swing resistor's size, [segment] of
* cells/mcml_bias/sizing.toml, 2 times as many as in the swing resistor, which carries 2 copies
* of IREF. The sizing loop alters the segment with the unit current.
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
fref vdd iref vref_fix -1
xbias iref vdd 0 vrfn vrfp mcml_bias

* HELD LEVELS
vhigh high 0 {vdd}
vlow low 0 {vdd-0.3}

* CELLS
* One copy of each cell in each input state, at the inputs' stated levels
xmcml_buf_x1_0 low high mcml_buf_x1_0_y mcml_buf_x1_0_y_n vdd 0 vrfn vrfp mcml_buf_x1
xmcml_buf_x1_1 high low mcml_buf_x1_1_y mcml_buf_x1_1_y_n vdd 0 vrfn vrfp mcml_buf_x1
xmcml_and2_x1_0 low high low high mcml_and2_x1_0_y mcml_and2_x1_0_y_n vdd 0 vrfn vrfp mcml_and2_x1
xmcml_and2_x1_1 low high high low mcml_and2_x1_1_y mcml_and2_x1_1_y_n vdd 0 vrfn vrfp mcml_and2_x1
xmcml_and2_x1_2 high low low high mcml_and2_x1_2_y mcml_and2_x1_2_y_n vdd 0 vrfn vrfp mcml_and2_x1
xmcml_and2_x1_3 high low high low mcml_and2_x1_3_y mcml_and2_x1_3_y_n vdd 0 vrfn vrfp mcml_and2_x1
xmcml_xor2_x1_0 low high low high mcml_xor2_x1_0_y mcml_xor2_x1_0_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xmcml_xor2_x1_1 low high high low mcml_xor2_x1_1_y mcml_xor2_x1_1_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xmcml_xor2_x1_2 high low low high mcml_xor2_x1_2_y mcml_xor2_x1_2_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xmcml_xor2_x1_3 high low high low mcml_xor2_x1_3_y mcml_xor2_x1_3_y_n vdd 0 vrfn vrfp mcml_xor2_x1

.control
op
let mcml_buf_x1_y_0 = v(mcml_buf_x1_0_y)
let mcml_buf_x1_y_n_0 = v(mcml_buf_x1_0_y_n)
let mcml_buf_x1_y_1 = v(mcml_buf_x1_1_y)
let mcml_buf_x1_y_n_1 = v(mcml_buf_x1_1_y_n)
let mcml_and2_x1_y_0 = v(mcml_and2_x1_0_y)
let mcml_and2_x1_y_n_0 = v(mcml_and2_x1_0_y_n)
let mcml_and2_x1_y_1 = v(mcml_and2_x1_1_y)
let mcml_and2_x1_y_n_1 = v(mcml_and2_x1_1_y_n)
let mcml_and2_x1_y_2 = v(mcml_and2_x1_2_y)
let mcml_and2_x1_y_n_2 = v(mcml_and2_x1_2_y_n)
let mcml_and2_x1_y_3 = v(mcml_and2_x1_3_y)
let mcml_and2_x1_y_n_3 = v(mcml_and2_x1_3_y_n)
let mcml_xor2_x1_y_0 = v(mcml_xor2_x1_0_y)
let mcml_xor2_x1_y_n_0 = v(mcml_xor2_x1_0_y_n)
let mcml_xor2_x1_y_1 = v(mcml_xor2_x1_1_y)
let mcml_xor2_x1_y_n_1 = v(mcml_xor2_x1_1_y_n)
let mcml_xor2_x1_y_2 = v(mcml_xor2_x1_2_y)
let mcml_xor2_x1_y_n_2 = v(mcml_xor2_x1_2_y_n)
let mcml_xor2_x1_y_3 = v(mcml_xor2_x1_3_y)
let mcml_xor2_x1_y_n_3 = v(mcml_xor2_x1_3_y_n)
print mcml_buf_x1_y_0 mcml_buf_x1_y_n_0 mcml_buf_x1_y_1 mcml_buf_x1_y_n_1 mcml_and2_x1_y_0 mcml_and2_x1_y_n_0
print mcml_and2_x1_y_1 mcml_and2_x1_y_n_1 mcml_and2_x1_y_2 mcml_and2_x1_y_n_2 mcml_and2_x1_y_3 mcml_and2_x1_y_n_3
print mcml_xor2_x1_y_0 mcml_xor2_x1_y_n_0 mcml_xor2_x1_y_1 mcml_xor2_x1_y_n_1 mcml_xor2_x1_y_2 mcml_xor2_x1_y_n_2
print mcml_xor2_x1_y_3 mcml_xor2_x1_y_n_3
.endc
.end
