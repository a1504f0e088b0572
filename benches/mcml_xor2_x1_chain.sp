mcml_xor2_x1 chain of 4 stages, biased by mcml_bias, each driven at the swing that its own kind delivers

* Written by python -m best_tail.trees chain mcml_xor2_x1 --out benches/mcml_xor2_x1_chain.sp

* PAIR SIZES
* The sizing loop alters these for the parametric netlist of its points; an extracted netlist has its own
.param w_upper=1.99u l_upper=0.26u ng_upper=1 w_lower=1.99u l_lower=0.26u ng_lower=1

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

* STIMULUS
* Ideal edges reach stage 0 only; stage 1 onwards sees the levels that its own kind makes
vstep step 0 pwl(0 0 0.3n 0 0.32n 1 5.3n 1 5.32n 0)
bin in 0 v={vdd}-0.3+0.3*v(step)
bin_n in_n 0 v={vdd}-0.3*v(step)

* HELD INPUTS
* Each held input of the stages comes from two cells of their kind at its steering level
xhold_b_drive1 low high low high hold_b_d1 hold_b_d1_n vdd 0 vrfn vrfp mcml_xor2_x1
xhold_b_drive2 hold_b_d1 hold_b_d1_n low high hold_b hold_b_n vdd 0 vrfn vrfp mcml_xor2_x1

* CHAIN
* Stage 0 is driven by the ideal edges; the last stage drives a fan-out of four
xstage0 in in_n hold_b hold_b_n out0 out0_n vdd 0 vrfn vrfp mcml_xor2_x1
xstage1 out0 out0_n hold_b hold_b_n out1 out1_n vdd 0 vrfn vrfp mcml_xor2_x1
xstage2 out1 out1_n hold_b hold_b_n out2 out2_n vdd 0 vrfn vrfp mcml_xor2_x1
xstage3 out2 out2_n hold_b hold_b_n out3 out3_n vdd 0 vrfn vrfp mcml_xor2_x1
xstage4 out3 out3_n hold_b hold_b_n out4 out4_n vdd 0 vrfn vrfp mcml_xor2_x1
xload1 out4 out4_n hold_b hold_b_n load1_y load1_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xload2 out4 out4_n hold_b hold_b_n load2_y load2_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xload3 out4 out4_n hold_b hold_b_n load3_y load3_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xload4 out4 out4_n hold_b hold_b_n load4_y load4_y_n vdd 0 vrfn vrfp mcml_xor2_x1

.option reltol=1e-4 trtol=1

.control
tran 1p 10.3n 0 20p

* LEVELS OF EVERY STAGE BEFORE EACH EDGE
meas tran low_0 find v(out0) at=0.3n
meas tran high_0 find v(out0) at=5.3n
meas tran low_1 find v(out1) at=0.3n
meas tran high_1 find v(out1) at=5.3n
meas tran low_2 find v(out2) at=0.3n
meas tran high_2 find v(out2) at=5.3n
meas tran low_3 find v(out3) at=0.3n
meas tran high_3 find v(out3) at=5.3n
meas tran low_4 find v(out4) at=0.3n
meas tran high_4 find v(out4) at=5.3n

* DELAY OF EVERY STAGE
* A signal must pass zero by 10 mV to count, so a stage that never switches has no delay
let diff_0 = v(out0) - v(out0_n)
let diff_1 = v(out1) - v(out1_n)
let diff_2 = v(out2) - v(out2_n)
let diff_3 = v(out3) - v(out3_n)
let diff_4 = v(out4) - v(out4_n)
meas tran first_1 find diff_1 at=0.3n
meas tran second_1 find diff_1 at=5.3n
if first_1 < -0.01 and second_1 > 0.01
  meas tran in_rise_1 when diff_0=0 rise=1 from=0.3n
  meas tran out_rise_1 when diff_1=0 rise=1 from=0.3n
  meas tran in_fall_1 when diff_0=0 fall=1 from=5.3n
  meas tran out_fall_1 when diff_1=0 fall=1 from=5.3n
  let delay_1_rise_ps = (out_rise_1 - in_rise_1)*1e12
  let delay_1_fall_ps = (out_fall_1 - in_fall_1)*1e12
  print delay_1_rise_ps delay_1_fall_ps
else
  echo "delay_1_rise_ps_defined = 0"
  echo "delay_1_fall_ps_defined = 0"
end
meas tran first_2 find diff_2 at=0.3n
meas tran second_2 find diff_2 at=5.3n
if first_2 < -0.01 and second_2 > 0.01
  meas tran in_rise_2 when diff_1=0 rise=1 from=0.3n
  meas tran out_rise_2 when diff_2=0 rise=1 from=0.3n
  meas tran in_fall_2 when diff_1=0 fall=1 from=5.3n
  meas tran out_fall_2 when diff_2=0 fall=1 from=5.3n
  let delay_2_rise_ps = (out_rise_2 - in_rise_2)*1e12
  let delay_2_fall_ps = (out_fall_2 - in_fall_2)*1e12
  print delay_2_rise_ps delay_2_fall_ps
else
  echo "delay_2_rise_ps_defined = 0"
  echo "delay_2_fall_ps_defined = 0"
end
meas tran first_3 find diff_3 at=0.3n
meas tran second_3 find diff_3 at=5.3n
if first_3 < -0.01 and second_3 > 0.01
  meas tran in_rise_3 when diff_2=0 rise=1 from=0.3n
  meas tran out_rise_3 when diff_3=0 rise=1 from=0.3n
  meas tran in_fall_3 when diff_2=0 fall=1 from=5.3n
  meas tran out_fall_3 when diff_3=0 fall=1 from=5.3n
  let delay_3_rise_ps = (out_rise_3 - in_rise_3)*1e12
  let delay_3_fall_ps = (out_fall_3 - in_fall_3)*1e12
  print delay_3_rise_ps delay_3_fall_ps
else
  echo "delay_3_rise_ps_defined = 0"
  echo "delay_3_fall_ps_defined = 0"
end
meas tran first_4 find diff_4 at=0.3n
meas tran second_4 find diff_4 at=5.3n
if first_4 < -0.01 and second_4 > 0.01
  meas tran in_rise_4 when diff_3=0 rise=1 from=0.3n
  meas tran out_rise_4 when diff_4=0 rise=1 from=0.3n
  meas tran in_fall_4 when diff_3=0 fall=1 from=5.3n
  meas tran out_fall_4 when diff_4=0 fall=1 from=5.3n
  let delay_4_rise_ps = (out_rise_4 - in_rise_4)*1e12
  let delay_4_fall_ps = (out_fall_4 - in_fall_4)*1e12
  print delay_4_rise_ps delay_4_fall_ps
else
  echo "delay_4_rise_ps_defined = 0"
  echo "delay_4_fall_ps_defined = 0"
end
.endc
.end
