* mcml_buf_x1 starting sizing, shared by the start point decks

.param vdd_nom=1.2 iu=19.03u swing=0.3
.param w_tail=1.08u l_tail=0.52u
.param w_load=1.73u l_load=0.52u
.param w_pair=1.99u l_pair=0.26u

.subckt mcml_buf_x1 a a_n y y_n vrfn vrfp vdd vss
xmt tail vrfn vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng=2
xm1 y_n a tail vss sg13_lv_nmos w={w_pair} l={l_pair} ng=2
xm2 y a_n tail vss sg13_lv_nmos w={w_pair} l={l_pair} ng=2
xmp1 y_n vrfp vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng=2
xmp2 y vrfp vdd vdd sg13_lv_pmos w={w_load} l={l_load} ng=2
.ends
