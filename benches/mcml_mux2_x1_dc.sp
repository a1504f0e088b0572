mcml_mux2_x1 DC and small-signal bench, biased by mcml_bias, each input driven through two cells of its own kind, fan-out of four

* Written by python -m best_tail.trees deck mcml_mux2_x1 --out benches/mcml_mux2_x1_dc.sp

* PAIR DEVICE COPY SIZES
* The defaults are the drawn cell's; the sizing loop alters them with each point's
.param w_upper=1.99u l_upper=0.26u ng_upper=2 w_lower=1.99u l_lower=0.26u ng_lower=2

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
* vvec steps through the 8 vectors, and each input's state is +1 where it is high
vvec vec 0 dc 0
bstate_a0 state_a0 0 v=pwl(v(vec), 0, -1, 0.25, -1, 0.75, -1, 1.25, -1, 1.75, -1, 2.25, -1, 2.75, -1, 3.25, -1, 3.75, 1, 4.25, 1, 4.75, 1, 5.25, 1, 5.75, 1, 6.25, 1, 6.75, 1, 7.25, 1)
bin_a0 in_a0 0 v={vdd}-0.15+0.15*v(state_a0)
bin_a0_n in_a0_n 0 v={vdd}-0.15-0.15*v(state_a0)
bstate_a1 state_a1 0 v=pwl(v(vec), 0, -1, 0.25, -1, 0.75, -1, 1.25, -1, 1.75, 1, 2.25, 1, 2.75, 1, 3.25, 1, 3.75, -1, 4.25, -1, 4.75, -1, 5.25, -1, 5.75, 1, 6.25, 1, 6.75, 1, 7.25, 1)
bin_a1 in_a1 0 v={vdd}-0.15+0.15*v(state_a1)
bin_a1_n in_a1_n 0 v={vdd}-0.15-0.15*v(state_a1)
bstate_s state_s 0 v=pwl(v(vec), 0, -1, 0.25, -1, 0.75, 1, 1.25, 1, 1.75, -1, 2.25, -1, 2.75, 1, 3.25, 1, 3.75, -1, 4.25, -1, 4.75, 1, 5.25, 1, 5.75, -1, 6.25, -1, 6.75, 1, 7.25, 1)
bin_s in_s 0 v={vdd}-0.15+0.15*v(state_s)
bin_s_n in_s_n 0 v={vdd}-0.15-0.15*v(state_s)

* DRIVERS
* Each input pair of the cell under test comes through two mcml_mux2_x1 that pass A0
xdrive1_a0 in_a0 in_a0_n low high low high drive_a0 drive_a0_n vdd 0 vrfn vrfp mcml_mux2_x1
xdrive2_a0 drive_a0 drive_a0_n low high low high a0 a0_n vdd 0 vrfn vrfp mcml_mux2_x1
xdrive1_a1 in_a1 in_a1_n low high low high drive_a1 drive_a1_n vdd 0 vrfn vrfp mcml_mux2_x1
xdrive2_a1 drive_a1 drive_a1_n low high low high a1 a1_n vdd 0 vrfn vrfp mcml_mux2_x1
xdrive1_s in_s in_s_n low high low high drive_s drive_s_n vdd 0 vrfn vrfp mcml_mux2_x1
xdrive2_s drive_s drive_s_n low high low high s s_n vdd 0 vrfn vrfp mcml_mux2_x1

* CELL UNDER TEST AND FAN-OUT OF FOUR
xdut a0 a0_n a1 a1_n s s_n y y_n vdd dut_vss vrfn vrfp mcml_mux2_x1
vtail dut_vss 0 0
xload1 y y_n low high low high load1_y load1_y_n vdd 0 vrfn vrfp mcml_mux2_x1
xload2 y y_n low high low high load2_y load2_y_n vdd 0 vrfn vrfp mcml_mux2_x1
xload3 y y_n low high low high load3_y load3_y_n vdd 0 vrfn vrfp mcml_mux2_x1
xload4 y y_n low high low high load4_y load4_y_n vdd 0 vrfn vrfp mcml_mux2_x1

* OFF BRANCH COPIES
* Each pair device has a copy held at its terminal voltages, whose current is the device's
* when it is the OFF one. The extracted netlist renumbers devices, so no probe could read it.
ecopy_ms_d copy_ms_top 0 xdut.s1 0 1
vcopy_ms copy_ms_top copy_ms_d 0
ecopy_ms_g copy_ms_g 0 s 0 1
ecopy_ms_s copy_ms_s 0 xdut.tail 0 1
xcopy_ms copy_ms_d copy_ms_g copy_ms_s 0 sg13_lv_nmos w={w_lower} l={l_lower} ng={ng_lower}
ecopy_msn_d copy_msn_top 0 xdut.s0 0 1
vcopy_msn copy_msn_top copy_msn_d 0
ecopy_msn_g copy_msn_g 0 s_n 0 1
ecopy_msn_s copy_msn_s 0 xdut.tail 0 1
xcopy_msn copy_msn_d copy_msn_g copy_msn_s 0 sg13_lv_nmos w={w_lower} l={l_lower} ng={ng_lower}
ecopy_m1_d copy_m1_top 0 y_n 0 1
vcopy_m1 copy_m1_top copy_m1_d 0
ecopy_m1_g copy_m1_g 0 a1 0 1
ecopy_m1_s copy_m1_s 0 xdut.s1 0 1
xcopy_m1 copy_m1_d copy_m1_g copy_m1_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_m1n_d copy_m1n_top 0 y 0 1
vcopy_m1n copy_m1n_top copy_m1n_d 0
ecopy_m1n_g copy_m1n_g 0 a1_n 0 1
ecopy_m1n_s copy_m1n_s 0 xdut.s1 0 1
xcopy_m1n copy_m1n_d copy_m1n_g copy_m1n_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_m0_d copy_m0_top 0 y_n 0 1
vcopy_m0 copy_m0_top copy_m0_d 0
ecopy_m0_g copy_m0_g 0 a0 0 1
ecopy_m0_s copy_m0_s 0 xdut.s0 0 1
xcopy_m0 copy_m0_d copy_m0_g copy_m0_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_m0n_d copy_m0n_top 0 y 0 1
vcopy_m0n copy_m0n_top copy_m0n_d 0
ecopy_m0n_g copy_m0n_g 0 a0_n 0 1
ecopy_m0n_s copy_m0n_s 0 xdut.s0 0 1
xcopy_m0n copy_m0n_d copy_m0n_g copy_m0n_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}

* BALANCED COPY, INPUT A0
* The input common mode and the held inputs are set to the drivers' measured levels in the control block
vcm_a0 cm_a0 0 dc {vdd-0.15}
vid_a0 id_a0 0 dc 0
ebal_a0_p bal_a0_a0 cm_a0 id_a0 0 0.5
ebal_a0_n bal_a0_a0_n cm_a0 id_a0 0 -0.5
vhold_a0_a1 bal_a0_a1 0 dc {vdd-0.3}
vhold_a0_a1_n bal_a0_a1_n 0 dc {vdd}
vhold_a0_s bal_a0_s 0 dc {vdd-0.3}
vhold_a0_s_n bal_a0_s_n 0 dc {vdd}
xbal_a0 bal_a0_a0 bal_a0_a0_n bal_a0_a1 bal_a0_a1_n bal_a0_s bal_a0_s_n bal_a0_y bal_a0_y_n vdd 0 vrfn vrfp mcml_mux2_x1

* BALANCED COPY, INPUT A1
* The input common mode and the held inputs are set to the drivers' measured levels in the control block
vcm_a1 cm_a1 0 dc {vdd-0.15}
vid_a1 id_a1 0 dc 0
ebal_a1_p bal_a1_a1 cm_a1 id_a1 0 0.5
ebal_a1_n bal_a1_a1_n cm_a1 id_a1 0 -0.5
vhold_a1_a0 bal_a1_a0 0 dc {vdd-0.3}
vhold_a1_a0_n bal_a1_a0_n 0 dc {vdd}
vhold_a1_s bal_a1_s 0 dc {vdd}
vhold_a1_s_n bal_a1_s_n 0 dc {vdd-0.3}
xbal_a1 bal_a1_a0 bal_a1_a0_n bal_a1_a1 bal_a1_a1_n bal_a1_s bal_a1_s_n bal_a1_y bal_a1_y_n vdd 0 vrfn vrfp mcml_mux2_x1

* BALANCED COPY, INPUT S
* The input common mode and the held inputs are set to the drivers' measured levels in the control block
vcm_s cm_s 0 dc {vdd-0.15}
vid_s id_s 0 dc 0
ebal_s_p bal_s_s cm_s id_s 0 0.5
ebal_s_n bal_s_s_n cm_s id_s 0 -0.5
vhold_s_a0 bal_s_a0 0 dc {vdd-0.3}
vhold_s_a0_n bal_s_a0_n 0 dc {vdd}
vhold_s_a1 bal_s_a1 0 dc {vdd}
vhold_s_a1_n bal_s_a1_n 0 dc {vdd-0.3}
xbal_s bal_s_a0 bal_s_a0_n bal_s_a1 bal_s_a1_n bal_s_s bal_s_s_n bal_s_y bal_s_y_n vdd 0 vrfn vrfp mcml_mux2_x1

.control
* VECTORS
dc vvec 0 7 0.05
let out_y_0 = v(y)[0]
let out_y_n_0 = v(y_n)[0]
let in_a0_0 = v(a0)[0]
let in_a0_n_0 = v(a0_n)[0]
let in_a1_0 = v(a1)[0]
let in_a1_n_0 = v(a1_n)[0]
let in_s_0 = v(s)[0]
let in_s_n_0 = v(s_n)[0]
let tail_0 = i(vtail)[0]
let off_lower_0 = i(vcopy_ms)[0]
let off_upper_0 = i(vcopy_m0)[0]
let out_y_1 = v(y)[20]
let out_y_n_1 = v(y_n)[20]
let in_a0_1 = v(a0)[20]
let in_a0_n_1 = v(a0_n)[20]
let in_a1_1 = v(a1)[20]
let in_a1_n_1 = v(a1_n)[20]
let in_s_1 = v(s)[20]
let in_s_n_1 = v(s_n)[20]
let tail_1 = i(vtail)[20]
let off_lower_1 = i(vcopy_msn)[20]
let off_upper_1 = i(vcopy_m1)[20]
let out_y_2 = v(y)[40]
let out_y_n_2 = v(y_n)[40]
let in_a0_2 = v(a0)[40]
let in_a0_n_2 = v(a0_n)[40]
let in_a1_2 = v(a1)[40]
let in_a1_n_2 = v(a1_n)[40]
let in_s_2 = v(s)[40]
let in_s_n_2 = v(s_n)[40]
let tail_2 = i(vtail)[40]
let off_lower_2 = i(vcopy_ms)[40]
let off_upper_2 = i(vcopy_m0)[40]
let out_y_3 = v(y)[60]
let out_y_n_3 = v(y_n)[60]
let in_a0_3 = v(a0)[60]
let in_a0_n_3 = v(a0_n)[60]
let in_a1_3 = v(a1)[60]
let in_a1_n_3 = v(a1_n)[60]
let in_s_3 = v(s)[60]
let in_s_n_3 = v(s_n)[60]
let tail_3 = i(vtail)[60]
let off_lower_3 = i(vcopy_msn)[60]
let off_upper_3 = i(vcopy_m1n)[60]
let out_y_4 = v(y)[80]
let out_y_n_4 = v(y_n)[80]
let in_a0_4 = v(a0)[80]
let in_a0_n_4 = v(a0_n)[80]
let in_a1_4 = v(a1)[80]
let in_a1_n_4 = v(a1_n)[80]
let in_s_4 = v(s)[80]
let in_s_n_4 = v(s_n)[80]
let tail_4 = i(vtail)[80]
let off_lower_4 = i(vcopy_ms)[80]
let off_upper_4 = i(vcopy_m0n)[80]
let out_y_5 = v(y)[100]
let out_y_n_5 = v(y_n)[100]
let in_a0_5 = v(a0)[100]
let in_a0_n_5 = v(a0_n)[100]
let in_a1_5 = v(a1)[100]
let in_a1_n_5 = v(a1_n)[100]
let in_s_5 = v(s)[100]
let in_s_n_5 = v(s_n)[100]
let tail_5 = i(vtail)[100]
let off_lower_5 = i(vcopy_msn)[100]
let off_upper_5 = i(vcopy_m1)[100]
let out_y_6 = v(y)[120]
let out_y_n_6 = v(y_n)[120]
let in_a0_6 = v(a0)[120]
let in_a0_n_6 = v(a0_n)[120]
let in_a1_6 = v(a1)[120]
let in_a1_n_6 = v(a1_n)[120]
let in_s_6 = v(s)[120]
let in_s_n_6 = v(s_n)[120]
let tail_6 = i(vtail)[120]
let off_lower_6 = i(vcopy_ms)[120]
let off_upper_6 = i(vcopy_m0n)[120]
let out_y_7 = v(y)[140]
let out_y_n_7 = v(y_n)[140]
let in_a0_7 = v(a0)[140]
let in_a0_n_7 = v(a0_n)[140]
let in_a1_7 = v(a1)[140]
let in_a1_n_7 = v(a1_n)[140]
let in_s_7 = v(s)[140]
let in_s_n_7 = v(s_n)[140]
let tail_7 = i(vtail)[140]
let off_lower_7 = i(vcopy_msn)[140]
let off_upper_7 = i(vcopy_m1n)[140]
let vrfn_bias = v(vrfn)[0]
let vrfp_bias = v(vrfp)[0]
print out_y_0 out_y_n_0 in_a0_0 in_a0_n_0 in_a1_0 in_a1_n_0
print in_s_0 in_s_n_0 tail_0 off_lower_0 off_upper_0 out_y_1
print out_y_n_1 in_a0_1 in_a0_n_1 in_a1_1 in_a1_n_1 in_s_1
print in_s_n_1 tail_1 off_lower_1 off_upper_1 out_y_2 out_y_n_2
print in_a0_2 in_a0_n_2 in_a1_2 in_a1_n_2 in_s_2 in_s_n_2
print tail_2 off_lower_2 off_upper_2 out_y_3 out_y_n_3 in_a0_3
print in_a0_n_3 in_a1_3 in_a1_n_3 in_s_3 in_s_n_3 tail_3
print off_lower_3 off_upper_3 out_y_4 out_y_n_4 in_a0_4 in_a0_n_4
print in_a1_4 in_a1_n_4 in_s_4 in_s_n_4 tail_4 off_lower_4
print off_upper_4 out_y_5 out_y_n_5 in_a0_5 in_a0_n_5 in_a1_5
print in_a1_n_5 in_s_5 in_s_n_5 tail_5 off_lower_5 off_upper_5
print out_y_6 out_y_n_6 in_a0_6 in_a0_n_6 in_a1_6 in_a1_n_6
print in_s_6 in_s_n_6 tail_6 off_lower_6 off_upper_6 out_y_7
print out_y_n_7 in_a0_7 in_a0_n_7 in_a1_7 in_a1_n_7 in_s_7
print in_s_n_7 tail_7 off_lower_7 off_upper_7 vrfn_bias vrfp_bias

* DRIVER LEVELS
let mid_a0 = (v(a0)[80] + v(a0)[0] + v(a0_n)[80] + v(a0_n)[0])/4
set mid_a0_value = "$&mid_a0"
let hold_a0_1 = v(a0)[80]
set hold_a0_1_value = "$&hold_a0_1"
let hold_a0_n_1 = v(a0_n)[80]
set hold_a0_n_1_value = "$&hold_a0_n_1"
let hold_a0_0 = v(a0)[0]
set hold_a0_0_value = "$&hold_a0_0"
let hold_a0_n_0 = v(a0_n)[0]
set hold_a0_n_0_value = "$&hold_a0_n_0"
let mid_a1 = (v(a1)[40] + v(a1)[0] + v(a1_n)[40] + v(a1_n)[0])/4
set mid_a1_value = "$&mid_a1"
let hold_a1_1 = v(a1)[40]
set hold_a1_1_value = "$&hold_a1_1"
let hold_a1_n_1 = v(a1_n)[40]
set hold_a1_n_1_value = "$&hold_a1_n_1"
let hold_a1_0 = v(a1)[0]
set hold_a1_0_value = "$&hold_a1_0"
let hold_a1_n_0 = v(a1_n)[0]
set hold_a1_n_0_value = "$&hold_a1_n_0"
let mid_s = (v(s)[20] + v(s)[0] + v(s_n)[20] + v(s_n)[0])/4
set mid_s_value = "$&mid_s"
let hold_s_1 = v(s)[20]
set hold_s_1_value = "$&hold_s_1"
let hold_s_n_1 = v(s_n)[20]
set hold_s_n_1_value = "$&hold_s_n_1"
let hold_s_0 = v(s)[0]
set hold_s_0_value = "$&hold_s_0"
let hold_s_n_0 = v(s_n)[0]
set hold_s_n_0_value = "$&hold_s_n_0"

* INPUT A0: UNITY-GAIN POINTS
alter vcm_a0 dc = $mid_a0_value
alter vhold_a0_a1 dc = $hold_a1_0_value
alter vhold_a0_a1_n dc = $hold_a1_n_0_value
alter vhold_a0_s dc = $hold_s_0_value
alter vhold_a0_s_n dc = $hold_s_n_0_value
dc vid_a0 -0.3 0.3 2m
let gain_a0 = abs(deriv(v(bal_a0_y) - v(bal_a0_y_n)))
let peak_a0 = vecmax(gain_a0)
let first_a0 = gain_a0[0]
let final_a0 = gain_a0[length(gain_a0) - 1]
* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end
if peak_a0 > 1 and first_a0 < 1 and final_a0 < 1
  meas dc cross_neg_a0 when gain_a0=1 rise=1
  meas dc cross_pos_a0 when gain_a0=1 fall=last
  let vug_neg_a0 = cross_neg_a0
  let vug_pos_a0 = cross_pos_a0
  print vug_pos_a0 vug_neg_a0
else
  echo "vug_pos_a0_defined = 0"
  echo "vug_neg_a0_defined = 0"
end

* INPUT A0: GAINS AT THE BALANCED POINT
alter vid_a0 dc = 0
alter vid_a0 acmag = 1
ac lin 1 1k 1k
let av_a0 = mag(v(bal_a0_y) - v(bal_a0_y_n))
print av_a0
alter vid_a0 acmag = 0
alter vcm_a0 acmag = 1
ac lin 1 1k 1k
let acm_a0 = mag(v(bal_a0_y))
let acm_a0_n = mag(v(bal_a0_y_n))
print acm_a0 acm_a0_n
alter vcm_a0 acmag = 0

* INPUT A1: UNITY-GAIN POINTS
alter vcm_a1 dc = $mid_a1_value
alter vhold_a1_a0 dc = $hold_a0_0_value
alter vhold_a1_a0_n dc = $hold_a0_n_0_value
alter vhold_a1_s dc = $hold_s_1_value
alter vhold_a1_s_n dc = $hold_s_n_1_value
dc vid_a1 -0.3 0.3 2m
let gain_a1 = abs(deriv(v(bal_a1_y) - v(bal_a1_y_n)))
let peak_a1 = vecmax(gain_a1)
let first_a1 = gain_a1[0]
let final_a1 = gain_a1[length(gain_a1) - 1]
* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end
if peak_a1 > 1 and first_a1 < 1 and final_a1 < 1
  meas dc cross_neg_a1 when gain_a1=1 rise=1
  meas dc cross_pos_a1 when gain_a1=1 fall=last
  let vug_neg_a1 = cross_neg_a1
  let vug_pos_a1 = cross_pos_a1
  print vug_pos_a1 vug_neg_a1
else
  echo "vug_pos_a1_defined = 0"
  echo "vug_neg_a1_defined = 0"
end

* INPUT A1: GAINS AT THE BALANCED POINT
alter vid_a1 dc = 0
alter vid_a1 acmag = 1
ac lin 1 1k 1k
let av_a1 = mag(v(bal_a1_y) - v(bal_a1_y_n))
print av_a1
alter vid_a1 acmag = 0
alter vcm_a1 acmag = 1
ac lin 1 1k 1k
let acm_a1 = mag(v(bal_a1_y))
let acm_a1_n = mag(v(bal_a1_y_n))
print acm_a1 acm_a1_n
alter vcm_a1 acmag = 0

* INPUT S: UNITY-GAIN POINTS
alter vcm_s dc = $mid_s_value
alter vhold_s_a0 dc = $hold_a0_0_value
alter vhold_s_a0_n dc = $hold_a0_n_0_value
alter vhold_s_a1 dc = $hold_a1_1_value
alter vhold_s_a1_n dc = $hold_a1_n_1_value
dc vid_s -0.3 0.3 2m
let gain_s = abs(deriv(v(bal_s_y) - v(bal_s_y_n)))
let peak_s = vecmax(gain_s)
let first_s = gain_s[0]
let final_s = gain_s[length(gain_s) - 1]
* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end
if peak_s > 1 and first_s < 1 and final_s < 1
  meas dc cross_neg_s when gain_s=1 rise=1
  meas dc cross_pos_s when gain_s=1 fall=last
  let vug_neg_s = cross_neg_s
  let vug_pos_s = cross_pos_s
  print vug_pos_s vug_neg_s
else
  echo "vug_pos_s_defined = 0"
  echo "vug_neg_s_defined = 0"
end

* INPUT S: GAINS AT THE BALANCED POINT
alter vid_s dc = 0
alter vid_s acmag = 1
ac lin 1 1k 1k
let av_s = mag(v(bal_s_y) - v(bal_s_y_n))
print av_s
alter vid_s acmag = 0
alter vcm_s acmag = 1
ac lin 1 1k 1k
let acm_s = mag(v(bal_s_y))
let acm_s_n = mag(v(bal_s_y_n))
print acm_s acm_s_n
alter vcm_s acmag = 0
.endc
.end
