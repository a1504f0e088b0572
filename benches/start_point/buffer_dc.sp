mcml_buf_x1 start point, ideal VRFN and VRFP, tt 1.2 V 25 C

.lib cornerMOSlv.lib mos_tt
.include buffer_cell.sp
.option temp=25
.param vdd=1.2

vdd vdd 0 {vdd}
vrfn vrfn 0 0.55
vrfp vrfp 0 0.55
vhigh high 0 {vdd}
vlow low 0 {vdd-swing}
vcm cm 0 {vdd-swing/2}

* A high, A low, balanced
xone high low y_one yn_one vrfn vrfp vdd 0 mcml_buf_x1
xzero low high y_zero yn_zero vrfn vrfp vdd 0 mcml_buf_x1
vdiff a_bal cm dc 0 ac 0.5
vdiffn an_bal cm dc 0 ac -0.5
xbal a_bal an_bal y_bal yn_bal vrfn vrfp vdd source_bal mcml_buf_x1
vtail source_bal 0 0

* solve targets, zero at the wanted bias
btail tail_error 0 v=i(vtail)-iu
bswing swing_error 0 v=v(y_one)-v(y_zero)-swing

.control
set num_threads=1
set noaskquit

* bias solve, VRFN for Iu at balance, then VRFP for the swing
repeat 2
  dc vrfn 0.35 0.85 0.0005
  meas dc vrfn_solved when v(tail_error)=0
  let vrfn_keep = vrfn_solved
  set vrfn_value = "$&vrfn_keep"
  alter vrfn dc = $vrfn_value
  dc vrfp 0.15 0.85 0.0005
  meas dc vrfp_solved when v(swing_error)=0
  let vrfp_keep = vrfp_solved
  set vrfp_value = "$&vrfp_keep"
  alter vrfp dc = $vrfp_value
end

op
let swing_y = v(y_one)-v(y_zero)
let swing_yn = v(yn_zero)-v(yn_one)
let voh = v(y_one)
let vol = v(y_zero)
let vcm_out_bal = v(y_bal)
let i_tail = @n.xone.xmt.nsg13_lv_nmos[ids]
let i_on = @n.xone.xm1.nsg13_lv_nmos[ids]
let vsr = i_on/i_tail
let vds_tail_bal = v(xbal.tail)
let vdsat_tail_bal = @n.xbal.xmt.nsg13_lv_nmos[vdss]
let gm_pair_bal = @n.xbal.xm1.nsg13_lv_nmos[gm]
let gds_pair_bal = @n.xbal.xm1.nsg13_lv_nmos[gds]
let gds_load_bal = @n.xbal.xmp1.nsg13_lv_pmos[gds]
echo "vrfn = $vrfn_value"
echo "vrfp = $vrfp_value"
print swing_y swing_yn voh vol vcm_out_bal i_tail vsr vds_tail_bal vdsat_tail_bal gm_pair_bal gds_pair_bal gds_load_bal

ac lin 1 1 1
let av = mag(v(y_bal)-v(yn_bal))
print av
.endc
.end
