mcml_buf_x1 single edge at one slew and load, thresholds given as shares of each pin's levels

* IREF FIXTURE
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

* POINT
* The output levels are shares of VOL and VOH, which the operating point gives before the edge
.param ramp=1n start=0.5n a_low=0.9 a_high=1.2 input_share=0.5 output_share=0.5 lower_share=0.2 upper_share=0.8 load=10f
.param vol=0.9 voh=1.2

* CELL
* A rises and A_N falls; each crosses its own input_share at the same moment
va a 0 pwl(0 {a_low} {start} {a_low} {start + ramp} {a_high})
va_n a_n 0 pwl(0 {a_high} {start + (2*input_share - 1)*ramp} {a_high} {start + 2*input_share*ramp} {a_low})
xdut a a_n y y_n vdd 0 vrfn vrfp mcml_buf_x1
cy y 0 {load}
cy_n y_n 0 {load}
vinput_level input_probe 0 {a_low + input_share*(a_high - a_low)}
voutput_level output_probe 0 {vol + output_share*(voh - vol)}
vlower_level lower_probe 0 {vol + lower_share*(voh - vol)}
vupper_level upper_probe 0 {vol + upper_share*(voh - vol)}

.control
op
let vol_v = v(y)
let voh_v = v(y_n)
print vol_v voh_v
alterparam vol = $&vol_v
alterparam voh = $&voh_v
reset
tran 2p 12n 0 10p
meas tran input_at when v(a)=v(input_probe) rise=1
meas tran output_at when v(y)=v(output_probe) rise=1
meas tran lower_at when v(y)=v(lower_probe) rise=1
meas tran upper_at when v(y)=v(upper_probe) rise=1
let delay_ps = (output_at - input_at)*1e12
let slew_ps = (upper_at - lower_at)*1e12
print delay_ps slew_ps
.endc
.end
