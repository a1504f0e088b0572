Unit tail stage: tail copy against its diode, and CMRR of a pair with resistor loads

* The pair is the widest of the grid at the shortest length, and the loads are resistors of one
* swing over the unit current, so the tail alone sets the common-mode gain.
.param w_tail=1u l_tail=0.26u ng_tail=1 iu=10u swing=0.3
vsupply vdd 0 {vdd}
vmark mark 0 {iu}

* DIODE AND COPY
iunit vdd vrfn {iu}
xdiode vrfn vrfn 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}
vsense tail tail_d 0
xtail tail_d vrfn 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail}

* PAIR
vcm cm 0 dc {vdd-swing/2} ac 0
vid id 0 dc 0 ac 0
ea a cm id 0 0.5
ea_n a_n cm id 0 -0.5
xm1 y_n a tail 0 sg13_lv_nmos w=1.99u l=0.26u ng=2
xm2 y a_n tail 0 sg13_lv_nmos w=1.99u l=0.26u ng=2
rload1 vdd y_n {swing/iu}
rload2 vdd y {swing/iu}

.control
* COPY ERROR AND SATURATION, INPUTS FULLY SWITCHED
alter vid dc = 0.3
op
let tail_ratio = i(vsense)/v(mark)
let tail_vds = @n.xtail.nsg13_lv_nmos[vds]
let tail_vdsat = @n.xtail.nsg13_lv_nmos[vdss]
let tail_headroom = tail_vds - tail_vdsat
print tail_ratio tail_vds tail_vdsat tail_headroom
alter vid dc = 0

* GAINS AT THE BALANCED POINT
alter vid acmag = 1
ac lin 1 1k 1k
let av = mag(v(y) - v(y_n))
print av
set av_value = "$&av"
alter vid acmag = 0
alter vcm acmag = 1
ac lin 1 1k 1k
let acm = mag(v(y))
let cmrr = $av_value/acm
print acm cmrr
.endc
.end
