mcml_buf_x1 row bench: 32 buffers in a chain on rails of their own resistance, mcml_bias at one end

* RAILS
* Each buffer is 11 sites (5.28 um) of Metal1 VDD and VSS (0.44 um, 0.135 ohm/sq) and Metal3 VRFN
* and VRFP (0.30 um, 0.103 ohm/sq), from the kit's technology LEF. Rows flip about their rails, so
* each supply rail carries two rows' current, and its resistance is doubled for the one row drawn.
* The row is fed from the bias end alone, with no strap along it.
.param cell_um=5.28 r_supply={2*0.135*cell_um/0.44} r_bias={0.103*cell_um/0.30}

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
xbias iref vdd 0 vrfn_0 vrfp_0 mcml_bias
vdd_feed vdd vdd_0 0
vss_feed vss_0 0 0

* CHAIN
vstate state 0 dc 1
bin_a in_a 0 v={vdd}-0.15+0.15*v(state)
bin_a_n in_a_n 0 v={vdd}-0.15-0.15*v(state)
rvdd1 vdd_0 vdd_1 {r_supply}
rvss1 vss_0 vss_1 {r_supply}
rvrfn1 vrfn_0 vrfn_1 {r_bias}
rvrfp1 vrfp_0 vrfp_1 {r_bias}
xb1 in_a in_a_n y1 y1_n vdd_1 vss_1 vrfn_1 vrfp_1 mcml_buf_x1
rvdd2 vdd_1 vdd_2 {r_supply}
rvss2 vss_1 vss_2 {r_supply}
rvrfn2 vrfn_1 vrfn_2 {r_bias}
rvrfp2 vrfp_1 vrfp_2 {r_bias}
xb2 y1 y1_n y2 y2_n vdd_2 vss_2 vrfn_2 vrfp_2 mcml_buf_x1
rvdd3 vdd_2 vdd_3 {r_supply}
rvss3 vss_2 vss_3 {r_supply}
rvrfn3 vrfn_2 vrfn_3 {r_bias}
rvrfp3 vrfp_2 vrfp_3 {r_bias}
xb3 y2 y2_n y3 y3_n vdd_3 vss_3 vrfn_3 vrfp_3 mcml_buf_x1
rvdd4 vdd_3 vdd_4 {r_supply}
rvss4 vss_3 vss_4 {r_supply}
rvrfn4 vrfn_3 vrfn_4 {r_bias}
rvrfp4 vrfp_3 vrfp_4 {r_bias}
xb4 y3 y3_n y4 y4_n vdd_4 vss_4 vrfn_4 vrfp_4 mcml_buf_x1
rvdd5 vdd_4 vdd_5 {r_supply}
rvss5 vss_4 vss_5 {r_supply}
rvrfn5 vrfn_4 vrfn_5 {r_bias}
rvrfp5 vrfp_4 vrfp_5 {r_bias}
xb5 y4 y4_n y5 y5_n vdd_5 vss_5 vrfn_5 vrfp_5 mcml_buf_x1
rvdd6 vdd_5 vdd_6 {r_supply}
rvss6 vss_5 vss_6 {r_supply}
rvrfn6 vrfn_5 vrfn_6 {r_bias}
rvrfp6 vrfp_5 vrfp_6 {r_bias}
xb6 y5 y5_n y6 y6_n vdd_6 vss_6 vrfn_6 vrfp_6 mcml_buf_x1
rvdd7 vdd_6 vdd_7 {r_supply}
rvss7 vss_6 vss_7 {r_supply}
rvrfn7 vrfn_6 vrfn_7 {r_bias}
rvrfp7 vrfp_6 vrfp_7 {r_bias}
xb7 y6 y6_n y7 y7_n vdd_7 vss_7 vrfn_7 vrfp_7 mcml_buf_x1
rvdd8 vdd_7 vdd_8 {r_supply}
rvss8 vss_7 vss_8 {r_supply}
rvrfn8 vrfn_7 vrfn_8 {r_bias}
rvrfp8 vrfp_7 vrfp_8 {r_bias}
xb8 y7 y7_n y8 y8_n vdd_8 vss_8 vrfn_8 vrfp_8 mcml_buf_x1
rvdd9 vdd_8 vdd_9 {r_supply}
rvss9 vss_8 vss_9 {r_supply}
rvrfn9 vrfn_8 vrfn_9 {r_bias}
rvrfp9 vrfp_8 vrfp_9 {r_bias}
xb9 y8 y8_n y9 y9_n vdd_9 vss_9 vrfn_9 vrfp_9 mcml_buf_x1
rvdd10 vdd_9 vdd_10 {r_supply}
rvss10 vss_9 vss_10 {r_supply}
rvrfn10 vrfn_9 vrfn_10 {r_bias}
rvrfp10 vrfp_9 vrfp_10 {r_bias}
xb10 y9 y9_n y10 y10_n vdd_10 vss_10 vrfn_10 vrfp_10 mcml_buf_x1
rvdd11 vdd_10 vdd_11 {r_supply}
rvss11 vss_10 vss_11 {r_supply}
rvrfn11 vrfn_10 vrfn_11 {r_bias}
rvrfp11 vrfp_10 vrfp_11 {r_bias}
xb11 y10 y10_n y11 y11_n vdd_11 vss_11 vrfn_11 vrfp_11 mcml_buf_x1
rvdd12 vdd_11 vdd_12 {r_supply}
rvss12 vss_11 vss_12 {r_supply}
rvrfn12 vrfn_11 vrfn_12 {r_bias}
rvrfp12 vrfp_11 vrfp_12 {r_bias}
xb12 y11 y11_n y12 y12_n vdd_12 vss_12 vrfn_12 vrfp_12 mcml_buf_x1
rvdd13 vdd_12 vdd_13 {r_supply}
rvss13 vss_12 vss_13 {r_supply}
rvrfn13 vrfn_12 vrfn_13 {r_bias}
rvrfp13 vrfp_12 vrfp_13 {r_bias}
xb13 y12 y12_n y13 y13_n vdd_13 vss_13 vrfn_13 vrfp_13 mcml_buf_x1
rvdd14 vdd_13 vdd_14 {r_supply}
rvss14 vss_13 vss_14 {r_supply}
rvrfn14 vrfn_13 vrfn_14 {r_bias}
rvrfp14 vrfp_13 vrfp_14 {r_bias}
xb14 y13 y13_n y14 y14_n vdd_14 vss_14 vrfn_14 vrfp_14 mcml_buf_x1
rvdd15 vdd_14 vdd_15 {r_supply}
rvss15 vss_14 vss_15 {r_supply}
rvrfn15 vrfn_14 vrfn_15 {r_bias}
rvrfp15 vrfp_14 vrfp_15 {r_bias}
xb15 y14 y14_n y15 y15_n vdd_15 vss_15 vrfn_15 vrfp_15 mcml_buf_x1
rvdd16 vdd_15 vdd_16 {r_supply}
rvss16 vss_15 vss_16 {r_supply}
rvrfn16 vrfn_15 vrfn_16 {r_bias}
rvrfp16 vrfp_15 vrfp_16 {r_bias}
xb16 y15 y15_n y16 y16_n vdd_16 vss_16 vrfn_16 vrfp_16 mcml_buf_x1
rvdd17 vdd_16 vdd_17 {r_supply}
rvss17 vss_16 vss_17 {r_supply}
rvrfn17 vrfn_16 vrfn_17 {r_bias}
rvrfp17 vrfp_16 vrfp_17 {r_bias}
xb17 y16 y16_n y17 y17_n vdd_17 vss_17 vrfn_17 vrfp_17 mcml_buf_x1
rvdd18 vdd_17 vdd_18 {r_supply}
rvss18 vss_17 vss_18 {r_supply}
rvrfn18 vrfn_17 vrfn_18 {r_bias}
rvrfp18 vrfp_17 vrfp_18 {r_bias}
xb18 y17 y17_n y18 y18_n vdd_18 vss_18 vrfn_18 vrfp_18 mcml_buf_x1
rvdd19 vdd_18 vdd_19 {r_supply}
rvss19 vss_18 vss_19 {r_supply}
rvrfn19 vrfn_18 vrfn_19 {r_bias}
rvrfp19 vrfp_18 vrfp_19 {r_bias}
xb19 y18 y18_n y19 y19_n vdd_19 vss_19 vrfn_19 vrfp_19 mcml_buf_x1
rvdd20 vdd_19 vdd_20 {r_supply}
rvss20 vss_19 vss_20 {r_supply}
rvrfn20 vrfn_19 vrfn_20 {r_bias}
rvrfp20 vrfp_19 vrfp_20 {r_bias}
xb20 y19 y19_n y20 y20_n vdd_20 vss_20 vrfn_20 vrfp_20 mcml_buf_x1
rvdd21 vdd_20 vdd_21 {r_supply}
rvss21 vss_20 vss_21 {r_supply}
rvrfn21 vrfn_20 vrfn_21 {r_bias}
rvrfp21 vrfp_20 vrfp_21 {r_bias}
xb21 y20 y20_n y21 y21_n vdd_21 vss_21 vrfn_21 vrfp_21 mcml_buf_x1
rvdd22 vdd_21 vdd_22 {r_supply}
rvss22 vss_21 vss_22 {r_supply}
rvrfn22 vrfn_21 vrfn_22 {r_bias}
rvrfp22 vrfp_21 vrfp_22 {r_bias}
xb22 y21 y21_n y22 y22_n vdd_22 vss_22 vrfn_22 vrfp_22 mcml_buf_x1
rvdd23 vdd_22 vdd_23 {r_supply}
rvss23 vss_22 vss_23 {r_supply}
rvrfn23 vrfn_22 vrfn_23 {r_bias}
rvrfp23 vrfp_22 vrfp_23 {r_bias}
xb23 y22 y22_n y23 y23_n vdd_23 vss_23 vrfn_23 vrfp_23 mcml_buf_x1
rvdd24 vdd_23 vdd_24 {r_supply}
rvss24 vss_23 vss_24 {r_supply}
rvrfn24 vrfn_23 vrfn_24 {r_bias}
rvrfp24 vrfp_23 vrfp_24 {r_bias}
xb24 y23 y23_n y24 y24_n vdd_24 vss_24 vrfn_24 vrfp_24 mcml_buf_x1
rvdd25 vdd_24 vdd_25 {r_supply}
rvss25 vss_24 vss_25 {r_supply}
rvrfn25 vrfn_24 vrfn_25 {r_bias}
rvrfp25 vrfp_24 vrfp_25 {r_bias}
xb25 y24 y24_n y25 y25_n vdd_25 vss_25 vrfn_25 vrfp_25 mcml_buf_x1
rvdd26 vdd_25 vdd_26 {r_supply}
rvss26 vss_25 vss_26 {r_supply}
rvrfn26 vrfn_25 vrfn_26 {r_bias}
rvrfp26 vrfp_25 vrfp_26 {r_bias}
xb26 y25 y25_n y26 y26_n vdd_26 vss_26 vrfn_26 vrfp_26 mcml_buf_x1
rvdd27 vdd_26 vdd_27 {r_supply}
rvss27 vss_26 vss_27 {r_supply}
rvrfn27 vrfn_26 vrfn_27 {r_bias}
rvrfp27 vrfp_26 vrfp_27 {r_bias}
xb27 y26 y26_n y27 y27_n vdd_27 vss_27 vrfn_27 vrfp_27 mcml_buf_x1
rvdd28 vdd_27 vdd_28 {r_supply}
rvss28 vss_27 vss_28 {r_supply}
rvrfn28 vrfn_27 vrfn_28 {r_bias}
rvrfp28 vrfp_27 vrfp_28 {r_bias}
xb28 y27 y27_n y28 y28_n vdd_28 vss_28 vrfn_28 vrfp_28 mcml_buf_x1
rvdd29 vdd_28 vdd_29 {r_supply}
rvss29 vss_28 vss_29 {r_supply}
rvrfn29 vrfn_28 vrfn_29 {r_bias}
rvrfp29 vrfp_28 vrfp_29 {r_bias}
xb29 y28 y28_n y29 y29_n vdd_29 vss_29 vrfn_29 vrfp_29 mcml_buf_x1
rvdd30 vdd_29 vdd_30 {r_supply}
rvss30 vss_29 vss_30 {r_supply}
rvrfn30 vrfn_29 vrfn_30 {r_bias}
rvrfp30 vrfp_29 vrfp_30 {r_bias}
xb30 y29 y29_n y30 y30_n vdd_30 vss_30 vrfn_30 vrfp_30 mcml_buf_x1
rvdd31 vdd_30 vdd_31 {r_supply}
rvss31 vss_30 vss_31 {r_supply}
rvrfn31 vrfn_30 vrfn_31 {r_bias}
rvrfp31 vrfp_30 vrfp_31 {r_bias}
xb31 y30 y30_n y31 y31_n vdd_31 vss_31 vrfn_31 vrfp_31 mcml_buf_x1
rvdd32 vdd_31 vdd_32 {r_supply}
rvss32 vss_31 vss_32 {r_supply}
rvrfn32 vrfn_31 vrfn_32 {r_bias}
rvrfp32 vrfp_31 vrfp_32 {r_bias}
xb32 y31 y31_n y32 y32_n vdd_32 vss_32 vrfn_32 vrfp_32 mcml_buf_x1
* the last buffer drives one more, so its output is loaded as the others are
xload y32 y32_n load load_n vdd_32 vss_32 vrfn_32 vrfp_32 mcml_buf_x1

.control
* LEVELS, THE CHAIN'S INPUT LOW THEN HIGH
dc vstate -1 1 2
let far_swing = abs(v(y32)[1] - v(y32)[0])
let far_swing_n = abs(v(y32_n)[1] - v(y32_n)[0])
if far_swing_n < far_swing
  let far_swing = far_swing_n
end
let near_swing = abs(v(y1)[1] - v(y1)[0])
let supply_drop = v(vdd)[1] - v(vdd_32)[1] + v(vss_32)[1]
let row_current_ma = 1e3*i(vdd_feed)[1]
print far_swing near_swing supply_drop row_current_ma
.endc
.end
