mcml_and2_x1 fan-out-of-four transient bench, biased by mcml_bias, one edge pair on each input in turn

* Written by python -m best_tail.trees tran mcml_and2_x1 --out benches/mcml_and2_x1_tran.sp

* PAIR SIZES
* The sizing loop alters these for the parametric netlist of its points; an extracted netlist has its own
.param w_upper=1.99u l_upper=0.325u ng_upper=1 w_lower=1.99u l_lower=0.26u ng_lower=1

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
* Ideal edges reach the first driver only. The input rises at 0.3 ns and falls at 5.3 ns, which
* leaves the slowest corner 5 ns to settle.
vstep step 0 pwl(0 0 0.3n 0 0.32n 1 5.3n 1 5.32n 0)
bin in 0 v={vdd}-0.3+0.3*v(step)
bin_n in_n 0 v={vdd}-0.3*v(step)

* INPUT A SWITCHES
* Every input of the cell under test comes through two cells of its own kind
xta_a_drive1 in in_n high low ta_a_d1 ta_a_d1_n vdd 0 vrfn vrfp mcml_and2_x1
xta_a_drive2 ta_a_d1 ta_a_d1_n high low ta_a ta_a_n vdd 0 vrfn vrfp mcml_and2_x1
xta_b_drive1 high low high low ta_b_d1 ta_b_d1_n vdd 0 vrfn vrfp mcml_and2_x1
xta_b_drive2 ta_b_d1 ta_b_d1_n high low ta_b ta_b_n vdd 0 vrfn vrfp mcml_and2_x1
xta_dut ta_a ta_a_n ta_b ta_b_n ta_out ta_out_n vdd 0 vrfn vrfp mcml_and2_x1
xta_load1 ta_out ta_out_n high low ta_load1_y ta_load1_y_n vdd 0 vrfn vrfp mcml_and2_x1
xta_load2 ta_out ta_out_n high low ta_load2_y ta_load2_y_n vdd 0 vrfn vrfp mcml_and2_x1
xta_load3 ta_out ta_out_n high low ta_load3_y ta_load3_y_n vdd 0 vrfn vrfp mcml_and2_x1
xta_load4 ta_out ta_out_n high low ta_load4_y ta_load4_y_n vdd 0 vrfn vrfp mcml_and2_x1

* INPUT B SWITCHES
* Every input of the cell under test comes through two cells of its own kind
xtb_a_drive1 high low high low tb_a_d1 tb_a_d1_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_a_drive2 tb_a_d1 tb_a_d1_n high low tb_a tb_a_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_b_drive1 in in_n high low tb_b_d1 tb_b_d1_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_b_drive2 tb_b_d1 tb_b_d1_n high low tb_b tb_b_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_dut tb_a tb_a_n tb_b tb_b_n tb_out tb_out_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_load1 tb_out tb_out_n high low tb_load1_y tb_load1_y_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_load2 tb_out tb_out_n high low tb_load2_y tb_load2_y_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_load3 tb_out tb_out_n high low tb_load3_y tb_load3_y_n vdd 0 vrfn vrfp mcml_and2_x1
xtb_load4 tb_out tb_out_n high low tb_load4_y tb_load4_y_n vdd 0 vrfn vrfp mcml_and2_x1

.option reltol=1e-4 trtol=1

.control
tran 1p 10.3n 0 20p

* INPUT A: LEVELS BEFORE EACH EDGE
let in_a = v(ta_a) - v(ta_a_n)
let out_a = (v(ta_out) - v(ta_out_n))
meas tran in_a_before_rise find in_a at=0.3n
meas tran in_a_before_fall find in_a at=5.3n
meas tran in_a_after_fall min in_a from=5.3n to=10.3n
meas tran out_a_before_rise find out_a at=0.3n
meas tran out_a_before_fall find out_a at=5.3n
meas tran out_a_after_fall min out_a from=5.3n to=10.3n

* INPUT A: DELAYS AND THE RISE OF THE OUTPUT THAT RISES WITH IT
* A signal must pass zero by 10 mV to count, so the numerical noise of a chain without current is no edge
if in_a_before_rise < -0.01 and in_a_before_fall > 0.01 and in_a_after_fall < -0.01 and out_a_before_rise < -0.01 and out_a_before_fall > 0.01 and out_a_after_fall < -0.01
  meas tran in_a_rise when in_a=0 rise=1 from=0.3n
  meas tran out_a_rise when out_a=0 rise=1 from=0.3n
  meas tran in_a_fall when in_a=0 fall=1 from=5.3n
  meas tran out_a_fall when out_a=0 fall=1 from=5.3n
  let delay_a_rise_ps = (out_a_rise - in_a_rise)*1e12
  let delay_a_fall_ps = (out_a_fall - in_a_fall)*1e12
  print delay_a_rise_ps delay_a_fall_ps
  let rising_a = v(ta_out)
  meas tran low_a find rising_a at=0.3n
  meas tran high_a find rising_a at=5.3n
  let level_20_a = low_a + 0.2*(high_a - low_a)
  let level_80_a = low_a + 0.8*(high_a - low_a)
  set level_20_a_value = "$&level_20_a"
  set level_80_a_value = "$&level_80_a"
  meas tran at_20_a when rising_a=$level_20_a_value rise=1 from=0.3n
  meas tran at_80_a when rising_a=$level_80_a_value rise=1 from=0.3n
  let rise_a_ps = (at_80_a - at_20_a)*1e12
  print rise_a_ps
else
  echo "delay_a_rise_ps_defined = 0"
  echo "delay_a_fall_ps_defined = 0"
  echo "rise_a_ps_defined = 0"
end

* INPUT B: LEVELS BEFORE EACH EDGE
let in_b = v(tb_b) - v(tb_b_n)
let out_b = (v(tb_out) - v(tb_out_n))
meas tran in_b_before_rise find in_b at=0.3n
meas tran in_b_before_fall find in_b at=5.3n
meas tran in_b_after_fall min in_b from=5.3n to=10.3n
meas tran out_b_before_rise find out_b at=0.3n
meas tran out_b_before_fall find out_b at=5.3n
meas tran out_b_after_fall min out_b from=5.3n to=10.3n

* INPUT B: DELAYS AND THE RISE OF THE OUTPUT THAT RISES WITH IT
* A signal must pass zero by 10 mV to count, so the numerical noise of a chain without current is no edge
if in_b_before_rise < -0.01 and in_b_before_fall > 0.01 and in_b_after_fall < -0.01 and out_b_before_rise < -0.01 and out_b_before_fall > 0.01 and out_b_after_fall < -0.01
  meas tran in_b_rise when in_b=0 rise=1 from=0.3n
  meas tran out_b_rise when out_b=0 rise=1 from=0.3n
  meas tran in_b_fall when in_b=0 fall=1 from=5.3n
  meas tran out_b_fall when out_b=0 fall=1 from=5.3n
  let delay_b_rise_ps = (out_b_rise - in_b_rise)*1e12
  let delay_b_fall_ps = (out_b_fall - in_b_fall)*1e12
  print delay_b_rise_ps delay_b_fall_ps
  let rising_b = v(tb_out)
  meas tran low_b find rising_b at=0.3n
  meas tran high_b find rising_b at=5.3n
  let level_20_b = low_b + 0.2*(high_b - low_b)
  let level_80_b = low_b + 0.8*(high_b - low_b)
  set level_20_b_value = "$&level_20_b"
  set level_80_b_value = "$&level_80_b"
  meas tran at_20_b when rising_b=$level_20_b_value rise=1 from=0.3n
  meas tran at_80_b when rising_b=$level_80_b_value rise=1 from=0.3n
  let rise_b_ps = (at_80_b - at_20_b)*1e12
  print rise_b_ps
else
  echo "delay_b_rise_ps_defined = 0"
  echo "delay_b_fall_ps_defined = 0"
  echo "rise_b_ps_defined = 0"
end
.endc
.end
