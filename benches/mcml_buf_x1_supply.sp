mcml_buf_x1 supply current bench beside sg13g2_buf_1, biased by mcml_bias, fan-out of four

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

* VECTORS
* Written by benches/vectors.py (seed 1, 64 vectors, one every 2 ns), which rewrites this source with --write
vbit bit 0 pwl(
+ 0p 0 2000p 0 2020p 1 10000p 1 10020p 0 18000p 0
+ 18020p 1 20000p 1 20020p 0 24000p 0 24020p 1 26000p 1
+ 26020p 0 28000p 0 28020p 1 30000p 1 30020p 0 38000p 0
+ 38020p 1 42000p 1 42020p 0 46000p 0 46020p 1 52000p 1
+ 52020p 0 54000p 0 54020p 1 56000p 1 56020p 0 60000p 0
+ 60020p 1 64000p 1 64020p 0 66000p 0 66020p 1 70000p 1
+ 70020p 0 72000p 0 72020p 1 74000p 1 74020p 0 82000p 0
+ 82020p 1 86000p 1 86020p 0 88000p 0 88020p 1 92000p 1
+ 92020p 0 94000p 0 94020p 1 96000p 1 96020p 0 98000p 0
+ 98020p 1 100000p 1 100020p 0 102000p 0 102020p 1 104000p 1
+ 104020p 0 106000p 0 106020p 1 108000p 1 108020p 0 110000p 0
+ 110020p 1 112000p 1 112020p 0 114000p 0 114020p 1 116000p 1
+ 116020p 0 118000p 0 118020p 1 120000p 1 120020p 0 126000p 0
+ 126020p 1
+ )

* MCML CHAIN
bin_a in_a 0 v={vdd}-0.3+0.3*v(bit)
bin_a_n in_a_n 0 v={vdd}-0.3*v(bit)
xdrive1 in_a in_a_n drive1 drive1_n vdd 0 vrfn vrfp mcml_buf_x1
xdrive2 drive1 drive1_n a a_n vdd 0 vrfn vrfp mcml_buf_x1
vdut_supply vdd dut_vdd 0
xdut a a_n y y_n dut_vdd 0 vrfn vrfp mcml_buf_x1
xload1 y y_n load1 load1_n vdd 0 vrfn vrfp mcml_buf_x1
xload2 y y_n load2 load2_n vdd 0 vrfn vrfp mcml_buf_x1
xload3 y y_n load3 load3_n vdd 0 vrfn vrfp mcml_buf_x1
xload4 y y_n load4 load4_n vdd 0 vrfn vrfp mcml_buf_x1

* KIT CHAIN
bkit_in kit_in 0 v={vdd}*v(bit)
xkit_drive1 kit_drive1 kit_in vdd 0 sg13g2_buf_1
xkit_drive2 kit_a kit_drive1 vdd 0 sg13g2_buf_1
vkit_supply vdd kit_vdd 0
xkit_dut kit_x kit_a kit_vdd 0 sg13g2_buf_1
xkit_load1 kit_load1 kit_x vdd 0 sg13g2_buf_1
xkit_load2 kit_load2 kit_x vdd 0 sg13g2_buf_1
xkit_load3 kit_load3 kit_x vdd 0 sg13g2_buf_1
xkit_load4 kit_load4 kit_x vdd 0 sg13g2_buf_1

* The kit cell's current peaks are narrow, and the tolerance alone places points on them with no
* step ceiling. Peak currents and the mean step stay within 1.5 % of a run at a 2 ps ceiling.
* The default sparse solver: with KLU the Newton steps of the extracted mcml_bias beside
* mcml_and2_x1 stalled at abstol, at ten times the iterations (CI budget, "Sparse solver").
.option reltol=1e-4 trtol=1

.control
* The run goes 3 ns past the last vector, so the window of the last vector ends after its input
* has crossed.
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
* starting where the cell's own input crosses its middle
let input_a = v(a) - v(a_n)
wrdata supply_waves.txt i(vdut_supply) i(vkit_supply) v(vdd) v(bit) input_a v(kit_a)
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
