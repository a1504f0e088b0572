mcml_buf_x1 start point, single-device sweeps for the hand calculation, tt 25 C

.lib cornerMOSlv.lib mos_tt
.option temp=25

* tail at its drawn size, VDS near the balanced tail node
vtail_d tail_d 0 0.5
vtail_g tail_g 0 0.5
xtail tail_d tail_g 0 0 sg13_lv_nmos w=1.08u l=0.52u ng=2

* pair device, source lifted to the tail node, drain at the output level
vpair_d pair_d 0 1.1
vpair_g pair_g 0 1.0
vpair_s pair_s 0 0.5
xpair pair_d pair_g pair_s 0 sg13_lv_nmos w=1.99u l=0.26u ng=2

* load reference, W = 1 um in 2 fingers at the load length, VSD = 0.3 V
vload_s load_s 0 1.2
vload_d load_d 0 0.9
vload_g load_g 0 0.5
xload load_d load_g load_s load_s sg13_lv_pmos w=1.0u l=0.52u ng=2

.control
set num_threads=1
set noaskquit

* tail NMOS
save i(vtail_d) @n.xtail.nsg13_lv_nmos[gm] @n.xtail.nsg13_lv_nmos[gds] @n.xtail.nsg13_lv_nmos[vdss]
dc vtail_g 0.3 0.9 0.001
let id = -i(vtail_d)
let gm_id = @n.xtail.nsg13_lv_nmos[gm]/id
let ro = 1/@n.xtail.nsg13_lv_nmos[gds]
let vdsat = @n.xtail.nsg13_lv_nmos[vdss]
meas dc tail_vgs_iu when id=19.03u
meas dc tail_gm_id_iu find gm_id when id=19.03u
meas dc tail_ro_iu find ro when id=19.03u
meas dc tail_vdsat_iu find vdsat when id=19.03u

* pair NMOS
save i(vpair_d) @n.xpair.nsg13_lv_nmos[gm] @n.xpair.nsg13_lv_nmos[gds]
dc vpair_g 0.5 1.5 0.001
let id = -i(vpair_d)
let gm_id = @n.xpair.nsg13_lv_nmos[gm]/id
let ro = 1/@n.xpair.nsg13_lv_nmos[gds]
meas dc pair_vg_half when id=9.515u
meas dc pair_gm_id_half find gm_id when id=9.515u
meas dc pair_ro_half find ro when id=9.515u
meas dc pair_vg_full when id=19.03u
let vg_off_keep = pair_vg_full-0.3
set vg_off = "$&vg_off_keep"
meas dc pair_i_off find id at=$vg_off

* load PMOS, read at VSG = 0.725 V (VRFP = 0.475 V)
save i(vload_d)
dc vload_g 0.1 0.9 0.001
let id = i(vload_d)
let slope = -deriv(id)
meas dc load_id_ref find id at=0.475
meas dc load_slope_ref find slope at=0.475
.endc
.end
