mcml_and2_x1 supply current bench beside sg13g2_nand2_1, biased by mcml_bias, fan-out of four

* Written by python -m best_tail.trees supply mcml_and2_x1 --out benches/mcml_and2_x1_supply.sp

* PAIR SIZES
* The sizing loop alters these for the parametric netlist of its points; an extracted netlist has its own
.param w_upper=1.99u l_upper=0.325u ng_upper=1 w_lower=1.99u l_lower=0.26u ng_lower=1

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
vkit_high kit_high 0 {vdd}
vkit_low kit_low 0 0

* VECTORS
* Seed 1, 64 vectors, one every 2 ns, one bit a vector for each input in turn
vbit_a bit_a 0 pwl(
+ 0p 0 2000p 0 2020p 1 6000p 1 6020p 0 12000p 0
+ 12020p 1 16000p 1 16020p 0 20000p 0 20020p 1 22000p 1
+ 22020p 0 24000p 0 24020p 1 26000p 1 26020p 0 30000p 0
+ 30020p 1 32000p 1 32020p 0 34000p 0 34020p 1 38000p 1
+ 38020p 0 42000p 0 42020p 1 46000p 1 46020p 0 72000p 0
+ 72020p 1 78000p 1 78020p 0 80000p 0 80020p 1 84000p 1
+ 84020p 0 88000p 0 88020p 1 94000p 1 94020p 0 96000p 0
+ 96020p 1 100000p 1 100020p 0 102000p 0 102020p 1 112000p 1
+ 112020p 0 116000p 0 116020p 1 118000p 1 118020p 0 122000p 0
+ 122020p 1
+ )
vbit_b bit_b 0 pwl(
+ 0p 1 4000p 1 4020p 0 8000p 0 8020p 1 10000p 1
+ 10020p 0 18000p 0 18020p 1 20000p 1 20020p 0 22000p 0
+ 22020p 1 28000p 1 28020p 0 30000p 0 30020p 1 34000p 1
+ 34020p 0 40000p 0 40020p 1 42000p 1 42020p 0 44000p 0
+ 44020p 1 60000p 1 60020p 0 62000p 0 62020p 1 70000p 1
+ 70020p 0 72000p 0 72020p 1 76000p 1 76020p 0 78000p 0
+ 78020p 1 82000p 1 82020p 0 84000p 0 84020p 1 98000p 1
+ 98020p 0 102000p 0 102020p 1 104000p 1 104020p 0 106000p 0
+ 106020p 1 108000p 1 108020p 0 110000p 0 110020p 1 112000p 1
+ 112020p 0 114000p 0 114020p 1 116000p 1 116020p 0 118000p 0
+ 118020p 1 120000p 1 120020p 0 122000p 0 122020p 1
+ )

* MCML CHAIN
* Every input comes through two cells of its own kind
bin_a in_a 0 v={vdd}-0.3+0.3*v(bit_a)
bin_a_n in_a_n 0 v={vdd}-0.3*v(bit_a)
xdrive1_a in_a in_a_n high low drive_a drive_a_n vdd 0 vrfn vrfp mcml_and2_x1
xdrive2_a drive_a drive_a_n high low a a_n vdd 0 vrfn vrfp mcml_and2_x1
bin_b in_b 0 v={vdd}-0.3+0.3*v(bit_b)
bin_b_n in_b_n 0 v={vdd}-0.3*v(bit_b)
xdrive1_b in_b in_b_n high low drive_b drive_b_n vdd 0 vrfn vrfp mcml_and2_x1
xdrive2_b drive_b drive_b_n high low b b_n vdd 0 vrfn vrfp mcml_and2_x1
vdut_supply vdd dut_vdd 0
xdut a a_n b b_n y y_n dut_vdd 0 vrfn vrfp mcml_and2_x1
xload1 y y_n high low load1_y load1_y_n vdd 0 vrfn vrfp mcml_and2_x1
xload2 y y_n high low load2_y load2_y_n vdd 0 vrfn vrfp mcml_and2_x1
xload3 y y_n high low load3_y load3_y_n vdd 0 vrfn vrfp mcml_and2_x1
xload4 y y_n high low load4_y load4_y_n vdd 0 vrfn vrfp mcml_and2_x1

* KIT CHAIN
* Two sg13g2_nand2_1 that pass A make each input's drivers
bkit_in_a kit_in_a 0 v={vdd}*v(bit_a)
xkit_drive1_a kit_drive_a kit_in_a kit_high vdd 0 sg13g2_nand2_1
xkit_drive2_a kit_a kit_drive_a kit_high vdd 0 sg13g2_nand2_1
bkit_in_b kit_in_b 0 v={vdd}*v(bit_b)
xkit_drive1_b kit_drive_b kit_in_b kit_high vdd 0 sg13g2_nand2_1
xkit_drive2_b kit_b kit_drive_b kit_high vdd 0 sg13g2_nand2_1
vkit_supply vdd kit_vdd 0
xkit_dut kit_y kit_a kit_b kit_vdd 0 sg13g2_nand2_1
xkit_load1 kit_load1 kit_y kit_high vdd 0 sg13g2_nand2_1
xkit_load2 kit_load2 kit_y kit_high vdd 0 sg13g2_nand2_1
xkit_load3 kit_load3 kit_y kit_high vdd 0 sg13g2_nand2_1
xkit_load4 kit_load4 kit_y kit_high vdd 0 sg13g2_nand2_1

* The kit cell's current peaks are narrow, and the tolerance alone places points on them with no
* step ceiling. Peak currents and the mean step stay within 1.5 % of a run at a 2 ps ceiling.
.option reltol=1e-4 trtol=1

.control
* The run goes 3 ns past the last vector, so the window of the last vector ends after its inputs
* have crossed.
set wr_singlescale
tran 2n 131n
let i_cell = i(vdut_supply)
let i_kit = i(vkit_supply)
let cell_pp = vecmax(i_cell) - vecmin(i_cell)
let kit_pp = vecmax(i_kit) - vecmin(i_kit)
meas tran cell_charge integ i(vdut_supply) from=0 to=128n
meas tran kit_charge integ i(vkit_supply) from=0 to=128n

* FIGURES
* The mean step is taken by best_tail.supply from these waves, with each vector's window
* starting where the cell's own inputs cross their middles
let input_a = v(a) - v(a_n)
let input_b = v(b) - v(b_n)
wrdata supply_waves.txt i(vdut_supply) i(vkit_supply) v(vdd) v(bit_a) input_a v(kit_a) v(bit_b) input_b v(kit_b)
let vectors = 64
let cell_mean = cell_charge/128n
let kit_mean = kit_charge/128n
let ripple_db = 20*log10(cell_pp/kit_pp)
let ripple_raw_pct = 100*cell_pp/cell_mean
let i_mean_ua = 1e6*cell_mean
let i_pp_ua = 1e6*cell_pp
let kit_ripple_raw_pct = 100*kit_pp/kit_mean
let kit_i_mean_ua = 1e6*kit_mean
let kit_i_pp_ua = 1e6*kit_pp
print vectors ripple_db ripple_raw_pct i_mean_ua i_pp_ua
print kit_ripple_raw_pct kit_i_mean_ua kit_i_pp_ua
.endc
.end
