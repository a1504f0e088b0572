mcml_xor2_x1 DC and small-signal bench, biased by mcml_bias, each input driven through two cells of its own kind, fan-out of four

* Written by python -m best_tail.trees deck mcml_xor2_x1 --out benches/mcml_xor2_x1_dc.sp

* PAIR DEVICE COPY SIZES
* The defaults are the drawn cell's; the sizing loop alters them with each point's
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

* VECTORS
* vvec steps through the 4 vectors, and each input's state is +1 where it is high
vvec vec 0 dc 0
bstate_a state_a 0 v=pwl(v(vec), 0, -1, 0.25, -1, 0.75, -1, 1.25, -1, 1.75, 1, 2.25, 1, 2.75, 1, 3.25, 1)
bin_a in_a 0 v={vdd}-0.15+0.15*v(state_a)
bin_a_n in_a_n 0 v={vdd}-0.15-0.15*v(state_a)
bstate_b state_b 0 v=pwl(v(vec), 0, -1, 0.25, -1, 0.75, 1, 1.25, 1, 1.75, -1, 2.25, -1, 2.75, 1, 3.25, 1)
bin_b in_b 0 v={vdd}-0.15+0.15*v(state_b)
bin_b_n in_b_n 0 v={vdd}-0.15-0.15*v(state_b)

* DRIVERS
* Each input pair of the cell under test comes through two mcml_xor2_x1 that pass A
xdrive1_a in_a in_a_n low high drive_a drive_a_n vdd 0 vrfn vrfp mcml_xor2_x1
xdrive2_a drive_a drive_a_n low high a a_n vdd 0 vrfn vrfp mcml_xor2_x1
xdrive1_b in_b in_b_n low high drive_b drive_b_n vdd 0 vrfn vrfp mcml_xor2_x1
xdrive2_b drive_b drive_b_n low high b b_n vdd 0 vrfn vrfp mcml_xor2_x1

* CELL UNDER TEST AND FAN-OUT OF FOUR
xdut a a_n b b_n y y_n vdd dut_vss vrfn vrfp mcml_xor2_x1
vtail dut_vss 0 0
xload1 y y_n low high load1_y load1_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xload2 y y_n low high load2_y load2_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xload3 y y_n low high load3_y load3_y_n vdd 0 vrfn vrfp mcml_xor2_x1
xload4 y y_n low high load4_y load4_y_n vdd 0 vrfn vrfp mcml_xor2_x1

* OFF BRANCH COPIES
* Each pair device has a copy held at its terminal voltages, whose current is the device's
* when it is the OFF one. The extracted netlist renumbers devices, so no probe could read it.
ecopy_mb_d copy_mb_top 0 xdut.s1 0 1
vcopy_mb copy_mb_top copy_mb_d 0
ecopy_mb_g copy_mb_g 0 b 0 1
ecopy_mb_s copy_mb_s 0 xdut.tail 0 1
xcopy_mb copy_mb_d copy_mb_g copy_mb_s 0 sg13_lv_nmos w={w_lower} l={l_lower} ng={ng_lower}
ecopy_mbn_d copy_mbn_top 0 xdut.s0 0 1
vcopy_mbn copy_mbn_top copy_mbn_d 0
ecopy_mbn_g copy_mbn_g 0 b_n 0 1
ecopy_mbn_s copy_mbn_s 0 xdut.tail 0 1
xcopy_mbn copy_mbn_d copy_mbn_g copy_mbn_s 0 sg13_lv_nmos w={w_lower} l={l_lower} ng={ng_lower}
ecopy_ma1_d copy_ma1_top 0 y 0 1
vcopy_ma1 copy_ma1_top copy_ma1_d 0
ecopy_ma1_g copy_ma1_g 0 a 0 1
ecopy_ma1_s copy_ma1_s 0 xdut.s1 0 1
xcopy_ma1 copy_ma1_d copy_ma1_g copy_ma1_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_man1_d copy_man1_top 0 y_n 0 1
vcopy_man1 copy_man1_top copy_man1_d 0
ecopy_man1_g copy_man1_g 0 a_n 0 1
ecopy_man1_s copy_man1_s 0 xdut.s1 0 1
xcopy_man1 copy_man1_d copy_man1_g copy_man1_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_ma0_d copy_ma0_top 0 y_n 0 1
vcopy_ma0 copy_ma0_top copy_ma0_d 0
ecopy_ma0_g copy_ma0_g 0 a 0 1
ecopy_ma0_s copy_ma0_s 0 xdut.s0 0 1
xcopy_ma0 copy_ma0_d copy_ma0_g copy_ma0_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_man0_d copy_man0_top 0 y 0 1
vcopy_man0 copy_man0_top copy_man0_d 0
ecopy_man0_g copy_man0_g 0 a_n 0 1
ecopy_man0_s copy_man0_s 0 xdut.s0 0 1
xcopy_man0 copy_man0_d copy_man0_g copy_man0_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}

* BALANCED COPY, INPUT A
* The input common mode and the held inputs are set to the drivers' measured levels in the control block
vcm_a cm_a 0 dc {vdd-0.15}
vid_a id_a 0 dc 0
ebal_a_p bal_a_a cm_a id_a 0 0.5
ebal_a_n bal_a_a_n cm_a id_a 0 -0.5
vhold_a_b bal_a_b 0 dc {vdd-0.3}
vhold_a_b_n bal_a_b_n 0 dc {vdd}
xbal_a bal_a_a bal_a_a_n bal_a_b bal_a_b_n bal_a_y bal_a_y_n vdd 0 vrfn vrfp mcml_xor2_x1

* BALANCED COPY, INPUT B
* The input common mode and the held inputs are set to the drivers' measured levels in the control block
vcm_b cm_b 0 dc {vdd-0.15}
vid_b id_b 0 dc 0
ebal_b_p bal_b_b cm_b id_b 0 0.5
ebal_b_n bal_b_b_n cm_b id_b 0 -0.5
vhold_b_a bal_b_a 0 dc {vdd-0.3}
vhold_b_a_n bal_b_a_n 0 dc {vdd}
xbal_b bal_b_a bal_b_a_n bal_b_b bal_b_b_n bal_b_y bal_b_y_n vdd 0 vrfn vrfp mcml_xor2_x1

.control
* VECTORS
dc vvec 0 3 0.05
let out_y_0 = v(y)[0]
let out_y_n_0 = v(y_n)[0]
let in_a_0 = v(a)[0]
let in_a_n_0 = v(a_n)[0]
let in_b_0 = v(b)[0]
let in_b_n_0 = v(b_n)[0]
let tail_0 = i(vtail)[0]
let off_lower_0 = i(vcopy_mb)[0]
let off_upper_0 = i(vcopy_ma0)[0]
let out_y_1 = v(y)[20]
let out_y_n_1 = v(y_n)[20]
let in_a_1 = v(a)[20]
let in_a_n_1 = v(a_n)[20]
let in_b_1 = v(b)[20]
let in_b_n_1 = v(b_n)[20]
let tail_1 = i(vtail)[20]
let off_lower_1 = i(vcopy_mbn)[20]
let off_upper_1 = i(vcopy_ma1)[20]
let out_y_2 = v(y)[40]
let out_y_n_2 = v(y_n)[40]
let in_a_2 = v(a)[40]
let in_a_n_2 = v(a_n)[40]
let in_b_2 = v(b)[40]
let in_b_n_2 = v(b_n)[40]
let tail_2 = i(vtail)[40]
let off_lower_2 = i(vcopy_mb)[40]
let off_upper_2 = i(vcopy_man0)[40]
let out_y_3 = v(y)[60]
let out_y_n_3 = v(y_n)[60]
let in_a_3 = v(a)[60]
let in_a_n_3 = v(a_n)[60]
let in_b_3 = v(b)[60]
let in_b_n_3 = v(b_n)[60]
let tail_3 = i(vtail)[60]
let off_lower_3 = i(vcopy_mbn)[60]
let off_upper_3 = i(vcopy_man1)[60]
let vrfn_bias = v(vrfn)[0]
let vrfp_bias = v(vrfp)[0]
print out_y_0 out_y_n_0 in_a_0 in_a_n_0 in_b_0 in_b_n_0
print tail_0 off_lower_0 off_upper_0 out_y_1 out_y_n_1 in_a_1
print in_a_n_1 in_b_1 in_b_n_1 tail_1 off_lower_1 off_upper_1
print out_y_2 out_y_n_2 in_a_2 in_a_n_2 in_b_2 in_b_n_2
print tail_2 off_lower_2 off_upper_2 out_y_3 out_y_n_3 in_a_3
print in_a_n_3 in_b_3 in_b_n_3 tail_3 off_lower_3 off_upper_3
print vrfn_bias vrfp_bias

* DRIVER LEVELS
let mid_a = (v(a)[40] + v(a)[0] + v(a_n)[40] + v(a_n)[0])/4
set mid_a_value = "$&mid_a"
let hold_a_1 = v(a)[40]
set hold_a_1_value = "$&hold_a_1"
let hold_a_n_1 = v(a_n)[40]
set hold_a_n_1_value = "$&hold_a_n_1"
let hold_a_0 = v(a)[0]
set hold_a_0_value = "$&hold_a_0"
let hold_a_n_0 = v(a_n)[0]
set hold_a_n_0_value = "$&hold_a_n_0"
let mid_b = (v(b)[20] + v(b)[0] + v(b_n)[20] + v(b_n)[0])/4
set mid_b_value = "$&mid_b"
let hold_b_1 = v(b)[20]
set hold_b_1_value = "$&hold_b_1"
let hold_b_n_1 = v(b_n)[20]
set hold_b_n_1_value = "$&hold_b_n_1"
let hold_b_0 = v(b)[0]
set hold_b_0_value = "$&hold_b_0"
let hold_b_n_0 = v(b_n)[0]
set hold_b_n_0_value = "$&hold_b_n_0"

* INPUT A: UNITY-GAIN POINTS
alter vcm_a dc = $mid_a_value
alter vhold_a_b dc = $hold_b_0_value
alter vhold_a_b_n dc = $hold_b_n_0_value
dc vid_a -0.3 0.3 2m
let gain_a = abs(deriv(v(bal_a_y) - v(bal_a_y_n)))
let peak_a = vecmax(gain_a)
let first_a = gain_a[0]
let final_a = gain_a[length(gain_a) - 1]
* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end
if peak_a > 1 and first_a < 1 and final_a < 1
  meas dc cross_neg_a when gain_a=1 rise=1
  meas dc cross_pos_a when gain_a=1 fall=last
  let vug_neg_a = cross_neg_a
  let vug_pos_a = cross_pos_a
  print vug_pos_a vug_neg_a
else
  echo "vug_pos_a_defined = 0"
  echo "vug_neg_a_defined = 0"
end

* INPUT A: GAINS AT THE BALANCED POINT
alter vid_a dc = 0
alter vid_a acmag = 1
ac lin 1 1k 1k
let av_a = mag(v(bal_a_y) - v(bal_a_y_n))
print av_a
alter vid_a acmag = 0
alter vcm_a acmag = 1
ac lin 1 1k 1k
let acm_a = mag(v(bal_a_y))
let acm_a_n = mag(v(bal_a_y_n))
print acm_a acm_a_n
alter vcm_a acmag = 0

* INPUT B: UNITY-GAIN POINTS
alter vcm_b dc = $mid_b_value
alter vhold_b_a dc = $hold_a_0_value
alter vhold_b_a_n dc = $hold_a_n_0_value
dc vid_b -0.3 0.3 2m
let gain_b = abs(deriv(v(bal_b_y) - v(bal_b_y_n)))
let peak_b = vecmax(gain_b)
let first_b = gain_b[0]
let final_b = gain_b[length(gain_b) - 1]
* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end
if peak_b > 1 and first_b < 1 and final_b < 1
  meas dc cross_neg_b when gain_b=1 rise=1
  meas dc cross_pos_b when gain_b=1 fall=last
  let vug_neg_b = cross_neg_b
  let vug_pos_b = cross_pos_b
  print vug_pos_b vug_neg_b
else
  echo "vug_pos_b_defined = 0"
  echo "vug_neg_b_defined = 0"
end

* INPUT B: GAINS AT THE BALANCED POINT
alter vid_b dc = 0
alter vid_b acmag = 1
ac lin 1 1k 1k
let av_b = mag(v(bal_b_y) - v(bal_b_y_n))
print av_b
alter vid_b acmag = 0
alter vcm_b acmag = 1
ac lin 1 1k 1k
let acm_b = mag(v(bal_b_y))
let acm_b_n = mag(v(bal_b_y_n))
print acm_b acm_b_n
alter vcm_b acmag = 0
.endc
.end
