mcml_buf_x1 fan-out-of-four transient bench, biased by mcml_bias, edges from two drivers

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

* STIMULUS
* Ideal edges reach the first driver only. A rises at 0.3 ns and falls at 5.3 ns, which leaves
* the slowest corner 5 ns to settle.
vstep step 0 pwl(0 0 0.3n 0 0.32n 1 5.3n 1 5.32n 0)
bin_a in_a 0 v={vdd}-0.3+0.3*v(step)
bin_a_n in_a_n 0 v={vdd}-0.3*v(step)

* FAN-OUT OF FOUR
xdrive1 in_a in_a_n drive1 drive1_n vdd 0 vrfn vrfp mcml_buf_x1
xdrive2 drive1 drive1_n a a_n vdd 0 vrfn vrfp mcml_buf_x1
xdut a a_n y y_n vdd 0 vrfn vrfp mcml_buf_x1
xload1 y y_n load1 load1_n vdd 0 vrfn vrfp mcml_buf_x1
xload2 y y_n load2 load2_n vdd 0 vrfn vrfp mcml_buf_x1
xload3 y y_n load3 load3_n vdd 0 vrfn vrfp mcml_buf_x1
xload4 y y_n load4 load4_n vdd 0 vrfn vrfp mcml_buf_x1

* Time points follow the truncation error at a tight tolerance, under a 20 ps ceiling
* The default sparse solver: with KLU the Newton steps of the extracted mcml_bias beside
* mcml_and2_x1 stalled at abstol, at ten times the iterations (CI budget, "Sparse solver").
.option reltol=1e-4 trtol=1

.control
tran 1p 10.3n 0 20p
let in_diff = v(a) - v(a_n)
let out_diff = v(y) - v(y_n)

* LEVELS BEFORE EACH EDGE
meas tran in_before_rise find in_diff at=0.3n
meas tran in_before_fall find in_diff at=5.3n
meas tran in_after_fall min in_diff from=5.3n to=10.3n
meas tran out_before_rise find out_diff at=0.3n
meas tran out_before_fall find out_diff at=5.3n
meas tran out_after_fall min out_diff from=5.3n to=10.3n
meas tran vol_tran find v(y) at=0.3n
meas tran voh_tran find v(y) at=5.3n

* DELAY
* Every crossing is checked before its measure, because a failed measure voids the run. A signal
* must pass zero by 10 mV to count, so the numerical noise of a chain without current is no edge.
if in_before_rise < -0.01 and in_before_fall > 0.01 and in_after_fall < -0.01 and out_before_rise < -0.01 and out_before_fall > 0.01 and out_after_fall < -0.01
  meas tran in_rise when in_diff=0 rise=1 from=0.3n
  meas tran out_rise when out_diff=0 rise=1 from=0.3n
  meas tran in_fall when in_diff=0 fall=1 from=5.3n
  meas tran out_fall when out_diff=0 fall=1 from=5.3n
  let delay_rise_ps = (out_rise - in_rise)*1e12
  let delay_fall_ps = (out_fall - in_fall)*1e12
  let delay_ps = (delay_rise_ps + delay_fall_ps)/2
  print delay_rise_ps delay_fall_ps delay_ps

  * SLEW OVER DELAY
  let swing_tran = voh_tran - vol_tran
  let level_20 = vol_tran + 0.2*swing_tran
  let level_80 = vol_tran + 0.8*swing_tran
  set level_20_value = "$&level_20"
  set level_80_value = "$&level_80"
  if swing_tran > 0.01
    meas tran y_20 when v(y)=$level_20_value rise=1 from=0.3n
    meas tran y_80 when v(y)=$level_80_value rise=1 from=0.3n
    let rise_ps = (y_80 - y_20)*1e12
    let ssr = rise_ps/delay_ps
    print swing_tran rise_ps ssr
  else
    echo "ssr_defined = 0"
  end
else
  echo "delay_ps_defined = 0"
  echo "ssr_defined = 0"
end
.endc
.end
