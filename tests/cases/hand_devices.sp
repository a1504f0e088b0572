mcml_buf_x1 device sweeps for the hand checks, at the rails that mcml_bias makes

* OPERATING POINT OF THE BALANCED BUFFER
* The test sets these from the DC bench, and the defaults are its figures at tt.
.param i_tail=18.99u v_tail=0.577 v_out=1.114 v_in=1.054
.param w_pair=1.86u l_pair=0.26u w_load=0.95u l_load=0.52u w_tail=0.3u l_tail=0.52u
.param ng_pair=2 ng_load=2 ng_tail=1

* IREF FIXTURE
* The reference string sets IREF: 48 rppd segments of the swing resistor's size, [segment] of
* cells/mcml_bias/sizing.toml, twice as many as in the swing resistor, which carries two copies
* of IREF.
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

* Control statements cannot read a .param, so the currents are carried on nodes
vfull full 0 {i_tail}
vhalf half 0 {i_tail/2}

* LOAD, DRAIN SWEPT
vload load_d 0 dc {v_out}
xload load_d vrfp vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng={ng_load}

* PAIR DEVICE, GATE SWEPT
vpair_d pair_d 0 {v_out}
vpair_g pair_g 0 {v_in}
vpair_s pair_s 0 {v_tail}
xpair pair_d pair_g pair_s 0 sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair}

* TAIL DEVICE
vtail_d tail_d 0 {v_tail}
xtail tail_d vrfn 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}

* BALANCED BUFFER, DIFFERENTIAL CURRENT INTO ITS OUTPUTS
vin in 0 {v_in}
xbal in in y y_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load1 y y_n load1 load1_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load2 y y_n load2 load2_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load3 y y_n load3 load3_n vdd 0 vrfn vrfp mcml_buf_x1
xbal_load4 y y_n load4 load4_n vdd 0 vrfn vrfp mcml_buf_x1
iout_y 0 y dc 0 ac 0.5
iout_y_n y_n 0 dc 0 ac 0.5

.control
op
set full_value = "$&v(full)"
set half_value = "$&v(half)"

* LOAD RESISTANCE
dc vload 0.4 1.4 1m
let i_load = i(vload)
let drop = v(vdd) - v(load_d)
let g_load = abs(deriv(i_load))
meas dc drop_full find drop when i_load=$full_value
meas dc drop_half find drop when i_load=$half_value
meas dc g_load_half find g_load when i_load=$half_value
let r_load_large = drop_full/$full_value
let r_load_small = 1/g_load_half
print r_load_large r_load_small

* PAIR AND TAIL
dc vpair_g 0.4 1.4 1m
let i_pair = -i(vpair_d)
let gm = deriv(i_pair)
meas dc gm_half find gm when i_pair=$half_value
meas dc vg_half when i_pair=$half_value
set vg_value = "$&vg_half"
set gm_value = "$&gm_half"
alter vpair_g dc = $vg_value
op
let gm_pair = $gm_value
let ro_pair = 1/@n.xpair.nsg13_lv_nmos[gds]
let ro_tail = 1/@n.xtail.nsg13_lv_nmos[gds]
let i_tail_device = -i(vtail_d)
print gm_pair ro_pair ro_tail i_tail_device

* OUTPUT POLE
ac dec 50 1meg 100g
let z_out = mag(v(y) - v(y_n))
let z_low = z_out[0]
let z_pole = z_low/sqrt(2)
set z_pole_value = "$&z_pole"
meas ac f_pole when z_out=$z_pole_value fall=1
let r_out = z_low
let c_out = 1/(2*pi*f_pole*r_out)
let tau_ps = 1e12*r_out*c_out
print r_out c_out tau_ps
.endc
.end
