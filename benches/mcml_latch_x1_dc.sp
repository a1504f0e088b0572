mcml_latch_x1 DC and small-signal bench, biased by mcml_bias, each input driven through two cells of its own kind, fan-out of four

* Written by python -m best_tail.trees deck mcml_latch_x1 --out benches/mcml_latch_x1_dc.sp

* PAIR DEVICE COPY SIZES
* The defaults are the drawn cell's; the sizing loop alters them with each point's
.param w_upper=1.99u l_upper=0.26u ng_upper=2 w_lower=1.99u l_lower=0.26u ng_lower=2 w_hold=1.99u l_hold=0.26u ng_hold=2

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
* vvec steps through the 6 vectors, and each input's state is +1 where it is high
vvec vec 0 dc 0
bstate_d state_d 0 v=pwl(v(vec), 0, 1, 0.25, 1, 0.75, 1, 1.25, 1, 1.75, -1, 2.25, -1, 2.75, -1, 3.25, -1, 3.75, -1, 4.25, -1, 4.75, 1, 5.25, 1)
bin_d in_d 0 v={vdd}-0.15+0.15*v(state_d)
bin_d_n in_d_n 0 v={vdd}-0.15-0.15*v(state_d)
bstate_clk state_clk 0 v=pwl(v(vec), 0, 1, 0.25, 1, 0.75, -1, 1.25, -1, 1.75, -1, 2.25, -1, 2.75, 1, 3.25, 1, 3.75, -1, 4.25, -1, 4.75, -1, 5.25, -1)
bin_clk in_clk 0 v={vdd}-0.15+0.15*v(state_clk)
bin_clk_n in_clk_n 0 v={vdd}-0.15-0.15*v(state_clk)

* DRIVERS
* Each input pair of the cell under test comes through two mcml_latch_x1 that pass D
xdrive1_d in_d in_d_n high low drive_d drive_d_n vdd 0 vrfn vrfp mcml_latch_x1
xdrive2_d drive_d drive_d_n high low d d_n vdd 0 vrfn vrfp mcml_latch_x1
xdrive1_clk in_clk in_clk_n high low drive_clk drive_clk_n vdd 0 vrfn vrfp mcml_latch_x1
xdrive2_clk drive_clk drive_clk_n high low clk clk_n vdd 0 vrfn vrfp mcml_latch_x1

* CELL UNDER TEST AND FAN-OUT OF FOUR
xdut d d_n clk clk_n q q_n vdd dut_vss vrfn vrfp mcml_latch_x1
vtail dut_vss 0 0
xload1 q q_n high low load1_q load1_q_n vdd 0 vrfn vrfp mcml_latch_x1
xload2 q q_n high low load2_q load2_q_n vdd 0 vrfn vrfp mcml_latch_x1
xload3 q q_n high low load3_q load3_q_n vdd 0 vrfn vrfp mcml_latch_x1
xload4 q q_n high low load4_q load4_q_n vdd 0 vrfn vrfp mcml_latch_x1

* OFF BRANCH COPIES
* Each pair device has a copy held at its terminal voltages, whose current is the device's
* when it is the OFF one. The extracted netlist renumbers devices, so no probe could read it.
ecopy_mc_d copy_mc_top 0 xdut.s1 0 1
vcopy_mc copy_mc_top copy_mc_d 0
ecopy_mc_g copy_mc_g 0 clk 0 1
ecopy_mc_s copy_mc_s 0 xdut.tail 0 1
xcopy_mc copy_mc_d copy_mc_g copy_mc_s 0 sg13_lv_nmos w={w_lower} l={l_lower} ng={ng_lower}
ecopy_mcn_d copy_mcn_top 0 xdut.s0 0 1
vcopy_mcn copy_mcn_top copy_mcn_d 0
ecopy_mcn_g copy_mcn_g 0 clk_n 0 1
ecopy_mcn_s copy_mcn_s 0 xdut.tail 0 1
xcopy_mcn copy_mcn_d copy_mcn_g copy_mcn_s 0 sg13_lv_nmos w={w_lower} l={l_lower} ng={ng_lower}
ecopy_md_d copy_md_top 0 q_n 0 1
vcopy_md copy_md_top copy_md_d 0
ecopy_md_g copy_md_g 0 d 0 1
ecopy_md_s copy_md_s 0 xdut.s1 0 1
xcopy_md copy_md_d copy_md_g copy_md_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_mdn_d copy_mdn_top 0 q 0 1
vcopy_mdn copy_mdn_top copy_mdn_d 0
ecopy_mdn_g copy_mdn_g 0 d_n 0 1
ecopy_mdn_s copy_mdn_s 0 xdut.s1 0 1
xcopy_mdn copy_mdn_d copy_mdn_g copy_mdn_s 0 sg13_lv_nmos w={w_upper} l={l_upper} ng={ng_upper}
ecopy_mh_d copy_mh_top 0 q_n 0 1
vcopy_mh copy_mh_top copy_mh_d 0
ecopy_mh_g copy_mh_g 0 q 0 1
ecopy_mh_s copy_mh_s 0 xdut.s0 0 1
xcopy_mh copy_mh_d copy_mh_g copy_mh_s 0 sg13_lv_nmos w={w_hold} l={l_hold} ng={ng_hold}
ecopy_mhn_d copy_mhn_top 0 q 0 1
vcopy_mhn copy_mhn_top copy_mhn_d 0
ecopy_mhn_g copy_mhn_g 0 q_n 0 1
ecopy_mhn_s copy_mhn_s 0 xdut.s0 0 1
xcopy_mhn copy_mhn_d copy_mhn_g copy_mhn_s 0 sg13_lv_nmos w={w_hold} l={l_hold} ng={ng_hold}

* BALANCED COPY, INPUT D
* The input common mode and the held inputs are set to the drivers' measured levels in the control block
vcm_d cm_d 0 dc {vdd-0.15}
vid_d id_d 0 dc 0
ebal_d_p bal_d_d cm_d id_d 0 0.5
ebal_d_n bal_d_d_n cm_d id_d 0 -0.5
vhold_d_clk bal_d_clk 0 dc {vdd}
vhold_d_clk_n bal_d_clk_n 0 dc {vdd-0.3}
xbal_d bal_d_d bal_d_d_n bal_d_clk bal_d_clk_n bal_d_q bal_d_q_n vdd 0 vrfn vrfp mcml_latch_x1

* BALANCED COPY, INPUT CLK
* The input common mode and the held inputs are set to the drivers' measured levels in the control block
vcm_clk cm_clk 0 dc {vdd-0.15}
* A held state has two solutions, so one sweep sets it first: CLK passes the set-up levels, falls
* to hold them, the held inputs move to oppose them, and CLK then rises through the measured part
vsweep_clk sweep_clk 0 dc 0
bid_clk id_clk 0 v=pwl(v(sweep_clk), 0, 0.5, 0.25, 0.5, 0.4, -0.5, 0.5, -0.5, 1.5, 0.5)
ebal_clk_p bal_clk_clk cm_clk id_clk 0 0.5
ebal_clk_n bal_clk_clk_n cm_clk id_clk 0 -0.5
vlevel_clk_d_0 level_clk_d_0 0 dc {vdd}
vlevel_clk_d_1 level_clk_d_1 0 dc {vdd}
bhold_clk_d bal_clk_d 0 v=v(level_clk_d_0) + (v(level_clk_d_1) - v(level_clk_d_0))*pwl(v(sweep_clk), 0, 0, 0.4, 0, 0.5, 1, 1.5, 1)
vlevel_clk_d_n_0 level_clk_d_n_0 0 dc {vdd}
vlevel_clk_d_n_1 level_clk_d_n_1 0 dc {vdd}
bhold_clk_d_n bal_clk_d_n 0 v=v(level_clk_d_n_0) + (v(level_clk_d_n_1) - v(level_clk_d_n_0))*pwl(v(sweep_clk), 0, 0, 0.4, 0, 0.5, 1, 1.5, 1)
xbal_clk bal_clk_d bal_clk_d_n bal_clk_clk bal_clk_clk_n bal_clk_q bal_clk_q_n vdd 0 vrfn vrfp mcml_latch_x1

.control
* VECTORS
dc vvec 0 5 0.05
let out_q_0 = v(q)[0]
let out_q_n_0 = v(q_n)[0]
let in_d_0 = v(d)[0]
let in_d_n_0 = v(d_n)[0]
let in_clk_0 = v(clk)[0]
let in_clk_n_0 = v(clk_n)[0]
let tail_0 = i(vtail)[0]
let off_lower_0 = i(vcopy_mcn)[0]
let off_upper_0 = i(vcopy_mdn)[0]
let out_q_1 = v(q)[20]
let out_q_n_1 = v(q_n)[20]
let in_d_1 = v(d)[20]
let in_d_n_1 = v(d_n)[20]
let in_clk_1 = v(clk)[20]
let in_clk_n_1 = v(clk_n)[20]
let tail_1 = i(vtail)[20]
let off_lower_1 = i(vcopy_mc)[20]
let off_upper_1 = i(vcopy_mhn)[20]
let out_q_2 = v(q)[40]
let out_q_n_2 = v(q_n)[40]
let in_d_2 = v(d)[40]
let in_d_n_2 = v(d_n)[40]
let in_clk_2 = v(clk)[40]
let in_clk_n_2 = v(clk_n)[40]
let tail_2 = i(vtail)[40]
let off_lower_2 = i(vcopy_mc)[40]
let off_upper_2 = i(vcopy_mhn)[40]
let out_q_3 = v(q)[60]
let out_q_n_3 = v(q_n)[60]
let in_d_3 = v(d)[60]
let in_d_n_3 = v(d_n)[60]
let in_clk_3 = v(clk)[60]
let in_clk_n_3 = v(clk_n)[60]
let tail_3 = i(vtail)[60]
let off_lower_3 = i(vcopy_mcn)[60]
let off_upper_3 = i(vcopy_md)[60]
let out_q_4 = v(q)[80]
let out_q_n_4 = v(q_n)[80]
let in_d_4 = v(d)[80]
let in_d_n_4 = v(d_n)[80]
let in_clk_4 = v(clk)[80]
let in_clk_n_4 = v(clk_n)[80]
let tail_4 = i(vtail)[80]
let off_lower_4 = i(vcopy_mc)[80]
let off_upper_4 = i(vcopy_mh)[80]
let out_q_5 = v(q)[100]
let out_q_n_5 = v(q_n)[100]
let in_d_5 = v(d)[100]
let in_d_n_5 = v(d_n)[100]
let in_clk_5 = v(clk)[100]
let in_clk_n_5 = v(clk_n)[100]
let tail_5 = i(vtail)[100]
let off_lower_5 = i(vcopy_mc)[100]
let off_upper_5 = i(vcopy_mh)[100]
let vrfn_bias = v(vrfn)[0]
let vrfp_bias = v(vrfp)[0]
print out_q_0 out_q_n_0 in_d_0 in_d_n_0 in_clk_0 in_clk_n_0
print tail_0 off_lower_0 off_upper_0 out_q_1 out_q_n_1 in_d_1
print in_d_n_1 in_clk_1 in_clk_n_1 tail_1 off_lower_1 off_upper_1
print out_q_2 out_q_n_2 in_d_2 in_d_n_2 in_clk_2 in_clk_n_2
print tail_2 off_lower_2 off_upper_2 out_q_3 out_q_n_3 in_d_3
print in_d_n_3 in_clk_3 in_clk_n_3 tail_3 off_lower_3 off_upper_3
print out_q_4 out_q_n_4 in_d_4 in_d_n_4 in_clk_4 in_clk_n_4
print tail_4 off_lower_4 off_upper_4 out_q_5 out_q_n_5 in_d_5
print in_d_n_5 in_clk_5 in_clk_n_5 tail_5 off_lower_5 off_upper_5
print vrfn_bias vrfp_bias

* DRIVER LEVELS
let mid_d = (v(d)[0] + v(d)[40] + v(d_n)[0] + v(d_n)[40])/4
set mid_d_value = "$&mid_d"
let hold_d_1 = v(d)[0]
set hold_d_1_value = "$&hold_d_1"
let hold_d_n_1 = v(d_n)[0]
set hold_d_n_1_value = "$&hold_d_n_1"
let hold_d_0 = v(d)[40]
set hold_d_0_value = "$&hold_d_0"
let hold_d_n_0 = v(d_n)[40]
set hold_d_n_0_value = "$&hold_d_n_0"
let mid_clk = (v(clk)[0] + v(clk)[20] + v(clk_n)[0] + v(clk_n)[20])/4
set mid_clk_value = "$&mid_clk"
let hold_clk_1 = v(clk)[0]
set hold_clk_1_value = "$&hold_clk_1"
let hold_clk_n_1 = v(clk_n)[0]
set hold_clk_n_1_value = "$&hold_clk_n_1"
let hold_clk_0 = v(clk)[20]
set hold_clk_0_value = "$&hold_clk_0"
let hold_clk_n_0 = v(clk_n)[20]
set hold_clk_n_0_value = "$&hold_clk_n_0"

* INPUT D: UNITY-GAIN POINTS
alter vcm_d dc = $mid_d_value
alter vhold_d_clk dc = $hold_clk_1_value
alter vhold_d_clk_n dc = $hold_clk_n_1_value
dc vid_d -0.3 0.3 2m
let gain_d = abs(deriv(v(bal_d_q) - v(bal_d_q_n)))
let peak_d = vecmax(gain_d)
let first_d = gain_d[0]
let final_d = gain_d[length(gain_d) - 1]
* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end
if peak_d > 1 and first_d < 1 and final_d < 1
  meas dc cross_neg_d when gain_d=1 rise=1
  meas dc cross_pos_d when gain_d=1 fall=last
  let vug_neg_d = cross_neg_d
  let vug_pos_d = cross_pos_d
  print vug_pos_d vug_neg_d
else
  echo "vug_pos_d_defined = 0"
  echo "vug_neg_d_defined = 0"
end

* INPUT D: GAINS AT THE BALANCED POINT
alter vid_d dc = 0
alter vid_d acmag = 1
ac lin 1 1k 1k
let av_d = mag(v(bal_d_q) - v(bal_d_q_n))
print av_d
alter vid_d acmag = 0
alter vcm_d acmag = 1
ac lin 1 1k 1k
let acm_d = mag(v(bal_d_q))
let acm_d_n = mag(v(bal_d_q_n))
print acm_d acm_d_n
alter vcm_d acmag = 0

* INPUT CLK: UNITY-GAIN POINTS
alter vcm_clk dc = $mid_clk_value
alter vlevel_clk_d_0 dc = $hold_d_0_value
alter vlevel_clk_d_1 dc = $hold_d_1_value
alter vlevel_clk_d_n_0 dc = $hold_d_n_0_value
alter vlevel_clk_d_n_1 dc = $hold_d_n_1_value
dc vsweep_clk 0 1.5 2m
let gain_clk = abs(deriv(v(bal_clk_q) - v(bal_clk_q_n)))
meas dc peak_clk max gain_clk from=0.5 to=1.5
meas dc first_clk find gain_clk at=0.5
meas dc final_clk find gain_clk at=1.5
* A peak under 1 has no unity-gain point, nor has a curve still over 1 at the sweep's end
if peak_clk > 1 and first_clk < 1 and final_clk < 1
  meas dc cross_neg_clk when gain_clk=1 rise=1 from=0.5 to=1.5
  meas dc cross_pos_clk when gain_clk=1 fall=last from=0.5 to=1.5
  let vug_neg_clk = cross_neg_clk - 1
  let vug_pos_clk = cross_pos_clk - 1
  print vug_pos_clk vug_neg_clk
else
  echo "vug_pos_clk_defined = 0"
  echo "vug_neg_clk_defined = 0"
end
.endc
.end
