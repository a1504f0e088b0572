mcml_buf_x1 DC and small-signal bench, biased by mcml_bias, two drivers and a fan-out of four

* PAIR DEVICE COPY SIZES
* The defaults equal cells/mcml_buf_x1/sizing.toml and the stick's two fingers. The sizing loop
* alters them together with the cell.
.param w_pair=1.86u l_pair=0.26u ng_pair=2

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

* SWITCHED CHAIN
* state = +1 puts A high at the cell under test, state = -1 puts it low
vstate state 0 dc 1
bin_a in_a 0 v={vdd}-0.15+0.15*v(state)
bin_a_n in_a_n 0 v={vdd}-0.15-0.15*v(state)
xdrive1 in_a in_a_n drive1 drive1_n vdd 0 vrfn vrfp mcml_buf_x1
xdrive2 drive1 drive1_n a a_n vdd 0 vrfn vrfp mcml_buf_x1
xdut a a_n y y_n vdd dut_vss vrfn vrfp mcml_buf_x1
vtail dut_vss 0 0
xload1 y y_n load1 load1_n vdd 0 vrfn vrfp mcml_buf_x1
xload2 y y_n load2 load2_n vdd 0 vrfn vrfp mcml_buf_x1
xload3 y y_n load3 load3_n vdd 0 vrfn vrfp mcml_buf_x1
xload4 y y_n load4 load4_n vdd 0 vrfn vrfp mcml_buf_x1

* OFF BRANCH COPY
* The extracted netlist renumbers devices, and the OFF current shares the tail and the VDD pin with
* the ON current, so neither a device probe nor a pin can read it. A copy of the pair device is
* biased at the terminal voltages of the OFF device (M2 with A high: drain Y, gate A_N, source tail).
eoff_d off_top 0 y 0 1
voff off_top off_d 0
eoff_g off_g 0 a_n 0 1
eoff_s off_s 0 xdut.tail 0 1
xoff off_d off_g off_s 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}

* BALANCED COPY
* The input common mode is set to the driver's measured mid-swing in the control block
vcm cm 0 dc {vdd-0.15}
vid id 0 dc 0 ac 1
ebal_a a_bal cm id 0 0.5
ebal_a_n a_bal_n cm id 0 -0.5
xbal a_bal a_bal_n y_bal y_bal_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load1 y_bal y_bal_n bal_load1 bal_load1_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load2 y_bal y_bal_n bal_load2 bal_load2_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load3 y_bal y_bal_n bal_load3 bal_load3_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load4 y_bal y_bal_n bal_load4 bal_load4_n vdd 0 vrfn vrfp mcml_buf_x1

.control
* LEVELS, A LOW THEN A HIGH
dc vstate -1 1 2
let voh_y = v(y)[1]
let vol_y = v(y)[0]
let voh_y_n = v(y_n)[0]
let vol_y_n = v(y_n)[1]
let swing_y = voh_y - vol_y
let swing_y_n = voh_y_n - vol_y_n
print voh_y vol_y voh_y_n vol_y_n swing_y swing_y_n

* DRIVER LEVELS
let drive_high = v(a)[1] - v(a_n)[1]
let drive_low = v(a_n)[0] - v(a)[0]
let driver_swing = drive_high
if drive_low < drive_high
  let driver_swing = drive_low
end
let driver_mid = (v(a)[0] + v(a)[1] + v(a_n)[0] + v(a_n)[1])/4
let vrfn_bias = v(vrfn)[1]
let vrfp_bias = v(vrfp)[1]
print driver_swing driver_mid vrfn_bias vrfp_bias
set driver_swing_value = "$&driver_swing"
set driver_mid_value = "$&driver_mid"

* BRANCH CURRENTS, A HIGH
let i_tail_1 = i(vtail)[1]
let i_off_1 = i(voff)[1]
let i_on_1 = i_tail_1 - i_off_1
print i_tail_1 i_on_1 i_off_1

* UNITY-GAIN POINTS
alter vcm dc = $driver_mid_value
dc vid -0.3 0.3 2m
let gain = abs(deriv(v(y_bal) - v(y_bal_n)))
let peak = vecmax(gain)
let points = length(gain)
let gain_first = gain[0]
let gain_last = gain[points - 1]
* A peak under 1 has no unity-gain point, and neither has a curve still over 1 at 0.3 V, whose
* margin would fall under 0.12 V with any driver swing up to 0.42 V. The outermost crossing on
* each side is taken.
if peak > 1 and gain_first < 1 and gain_last < 1
  meas dc cross_neg when gain=1 rise=1
  meas dc cross_pos when gain=1 fall=last
  let vug_neg = cross_neg
  let vug_pos = cross_pos
  let vug_max = abs(vug_neg)
  if abs(vug_pos) > vug_max
    let vug_max = abs(vug_pos)
  end
  let nm = $driver_swing_value - vug_max
  print vug_pos vug_neg nm
else
  echo "vug_pos_defined = 0"
  echo "vug_neg_defined = 0"
  echo "nm_defined = 0"
end

* BALANCED OPERATING POINT
op
let v_tail_bal = v(xbal.tail)
let v_out_bal = (v(y_bal) + v(y_bal_n))/2
print v_tail_bal v_out_bal

* GAINS AT THE BALANCED POINT
alter vid acmag = 1
alter vcm acmag = 0
ac lin 1 1k 1k
let av = mag(v(y_bal) - v(y_bal_n))
print av
set av_value = "$&av"
alter vid acmag = 0
alter vcm acmag = 1
ac lin 1 1k 1k
let acm = mag(v(y_bal))
let cmrr = $av_value/acm
print acm cmrr
.endc
.end
