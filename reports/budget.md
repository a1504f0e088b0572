# CI budget

CI must finish within 60 minutes on a machine with 2 cores, with 15 minutes kept in reserve. Every time below was taken on two cores pinned with `taskset -c`, on a machine where `nproc` gives 8.

| stage | budget | command | runs | measured |
|---|---|---|---|---|
| venvs and packages | 4 min | `make build/venv/.done build/venv-hdl21/.done` | 2 venvs | about 0.6 min (the Hdl21 venv at 0:36 of the run) |
| netlists, layouts, LEF | 2 min | `make gds schematics lef` | 7 cells and 3 arrays drawn, 7 schematics, 7 LEFs with their cuts | about 0.3 min together with extraction |
| extraction of every cell | 2 min | `signoff extract signoff/mcml.toml` | 10 layouts | (with the row above, up to 0:52 of the run) |
| characterisation, 3 corners | 12 min | `make liberty` (part of `make build`) | one pool of two sessions over 49 transient runs of mcml_buf_x1, 98 of mcml_and2_x1 (two side states) and 196 of mcml_xor2_x1 (four) at each of 3 corners, and one operating point per input state | 5 min 52 s, 0.53 to 0.69 s a run |
| routed block | 4 min | `make block` (part of `make build`) | rail currents at 9 corners, one OpenROAD run and one KLayout merge, the rail check | 16 s |
| pytest with the loop smoke run | 5 min | `make smoke pytest` | the loop's smoke run (trees judged at tt and ss, 1 drawn point with its bias bench at tt and ss), then 767 tests | 48 s + 98 s |
| signoff run, rows at their corners | 16 min | `signoff run signoff/mcml.toml` | 10 layouts through DRC, LVS and extraction, the routed block, 1 abutment array, 398 logic items at 9 corners, 701 arcs items at 3 Liberty corners, 13 benches for 51 spec rows (the DC benches of the three gate cells at nine corners, for NM, CMRR and VSR at ff_hot), 3 faults | 6 min 54 s (arcs 157 s, logic 303 s, specification 385 s, side by side) |

These times come from the CI run of a fresh clone of b54a7f7 with an empty HOME, pinned to two cores with `taskset -c 0,1` on a machine where `nproc` gives 8, which took 16 min 36 s in all, with no other simulation on the machine. The CI run of bfe765c, whose cells are the same, took 13 min 52 s, with characterisation at 4 min 47 s (0.48 to 0.53 s a run) and the sign-off run at 6 min 12 s, so most of the difference is the machine's. The CI run of a fresh clone of 2f44270 took 31 min 2 s in all, with characterisation at 11 min 15 s and the sign-off run at 13 min 43 s, while a loop study ran on the other six cores. The stage times are read from the build folder's file times, and the seconds a run and the pytest time from the run's own printed figures. Before it, the CI run of a fresh clone of 2a442fb took 29 min 59 s, with characterisation at 10 min 55 s and the sign-off run at 13 min 25 s; the CI run of the first cascoded mcml_bias (2dd1555) was stopped after 22 minutes of characterisation (see "Sparse solver"). The sign-off run of 2a442fb's tree took 11 min 9 s in the CI run of 44e8ffe, 15 min 41 s in that of 1e8d41e and 16 min 53 s in that of d58518e, whose changes since 2a442fb touch no bench, deck or view, with the whole run at 22 min 58 s, 29 min 16 s and 30 min 55 s. Its arcs, logic and specification took 40 % to 60 % longer in the slow runs than in the fast one, so the spread is the machine's. On a slow run the stage is over its row; the row `plan:budget:signoff` that listed the run of d58518e left `signoff/pending` once the run of 2f44270 took 13 min 43 s.

The sign-off run grew from 10 min 45 s (fresh clone of 8aea879) to 18 min 34 s (fresh clone of 1b42ee1) with the AND2 chain, the shared-rail bench and mcml_xor2_x1: its arcs took 413 s against 185 s, logic 722 s against 501 s and the specification 1058 s against 618 s, side by side. The transient benches' time step and the shorter balanced sweeps of the DC benches ("Time step of the transient benches") took it back to 13 min 36 s (fresh clone of d57a3e8), with the specification at 765 s. The supply benches then ran 64 vectors under a 20 ps step ceiling on the extracted cell and bias, and the FO4 and chain benches under 5 ps. Both now place their points by the truncation error ("Time step of the transient benches"). The CI run of 0f9b81a took 39 min 0 s, with a sign-off run of 24 min 0 s while other work ran on the machine's other cores, and a characterisation of 12 min 33 s with three processes side by side and a reset at every point.

The sign-off row was timed again once mcml_bias drove the logic fixture and the benches ran. Logic and the specification then took 300 s each, side by side, of the 307 s. With the real bias every logic run simulates the bias cell too, and the three two-row arrays took about 2 minutes a corner on the 64 input states of their six buffers. They now run five vectors that drive every buffer high and low beside neighbours in both states. The buffers share nothing but their rails, so the other input states would only repeat these, and logic fell from about 19 minutes to 5.

## Session runner

Each bench runs one ngspice session per corner, one thread each. The seconds per point were measured on one core at tt with the schematic netlists, in a session of five DC points and one of three transient points.

| bench | seconds per point |
|---|---|
| `benches/mcml_buf_x1_dc.sp` | 2.17 |
| `benches/mcml_buf_x1_tran.sp` | 3.17 |
| `benches/mcml_buf_x1_supply.sp` | 26.4 a corner on the extracted cells at tt (one point a session; see "Time step of the transient benches") |
| `benches/mcml_bias_bench.py`, extracted cell | 14.5 a corner (operating point, 141-point current sweep, two AC and two transient runs of 6 us) |

The stick compiler draws mcml_buf_x1 in well under a second. The kit's DRC deck, run alone on that cell with `run_drc.py --mp=4`, took 53 s, which is why CI leaves DRC to the sign-off run and runs it only once.

## Time step of the transient benches

The supply benches took 44 % of the sign-off run's simulation time and the FO4 and chain benches another 10 %. Each ran under a fixed step ceiling (20 ps and 5 ps) that set nearly every time point. They now place their points by the truncation error at a relative tolerance of 1e-4 with trtol 1, which puts the points on the edges. The FO4 and chain benches keep a 20 ps ceiling, and the supply benches have none. Without a ceiling the FO4 benches ran slower than before, because ngspice then takes the 1 ps print step as its ceiling.

Each setting was compared with a run at a tenth of the old ceiling. The decks were those of a sign-off run (`build/signoff/mcml/spec/BENCH/CORNER/run.sp`) with only the `.option` and `tran` lines changed, run by ngspice on one core each, six side by side.

| bench, corner | figure | 2 ps ceiling | 20 ps ceiling | new setting |
|---|---|---|---|---|
| buf_supply, tt | kit cell peak-to-peak | 235.1 uA | 239.8 uA (+2.0 %) | 236.0 uA (+0.4 %) |
| | cell peak-to-peak | 3.812 uA | 3.806 uA (-0.2 %) | 3.807 uA (-0.1 %) |
| | mean step | 5.199 % | 5.009 % (-3.6 %) | 5.257 % (+1.1 %) |
| and2_supply, tt | kit cell peak-to-peak | 393.7 uA | 392.7 uA (-0.3 %) | 390.7 uA (-0.8 %) |
| | cell peak-to-peak | 4.618 uA | 4.611 uA (-0.1 %) | 4.608 uA (-0.2 %) |
| | mean step | 9.460 % | 9.465 % (+0.1 %) | 9.407 % (-0.6 %) |
| xor2_supply, tt | kit cell peak-to-peak | 312.6 uA | 315.3 uA (+0.9 %) | 310.8 uA (-0.6 %) |
| | cell peak-to-peak | 3.955 uA | 3.955 uA (0.0 %) | 3.922 uA (-0.8 %) |
| | mean step | 10.812 % | 10.818 % (+0.1 %) | 10.859 % (+0.4 %) |
| xor2_supply, ff_hot | kit cell peak-to-peak | 456.7 uA | 442.3 uA (-3.2 %) | 456.4 uA (-0.1 %) |
| | cell peak-to-peak | 2.813 uA | 2.811 uA (-0.1 %) | 2.772 uA (-1.5 %) |
| | mean step | 6.718 % | 6.722 % (+0.1 %) | 6.754 % (+0.5 %) |

On buf_tran, and2_tran, xor2_tran and xor2_chain at tt, every printed figure of the new setting lies within 0.07 % of a run at a 0.5 ps ceiling, and within 0.05 % at the old 5 ps ceiling. The ripple in dB moved by 0.12 dB at most.

| deck at tt | old setting | new setting |
|---|---|---|
| buf_supply | 41.8 s, 6,789 points | 26.4 s, 2,250 points |
| and2_supply | 64.4 s, 6,831 points | 27.0 s, 1,943 points |
| xor2_supply | 79.8 s, 6,831 points | 55.0 s, 2,780 points |
| buf_tran | 11.3 s, 2,082 points | 9.7 s, 545 points |
| and2_tran | 28.4 s, 2,082 points | 9.3 s, 554 points |
| xor2_tran | 23.0 s, 2,082 points | 8.5 s, 557 points |
| xor2_chain | 15.7 s, 2,082 points | 6.5 s, 554 points |

The balanced sweeps of the DC benches now end at +-0.3 V instead of +-0.5 V. A unity-gain point past 0.3 V leaves a margin under 0.12 V for any driver that swings 0.42 V or less, so no verdict can change. The 968 figures that the buffer, AND2 and XOR2 DC benches printed at their eight corners agreed within 7e-7 of the old decks' (decks of the same sign-off run). The buffer's DC deck took 6.2 s against 8.5 s at tt. The XOR2's took 14.2 s against 15.4 s at ss_cold, because four AC analyses of about 1 s each, each with its own operating point, remain.

## Sparse solver

With the cascoded swing reference in mcml_bias, characterisation on two cores grew to about 21 minutes (`make build` in the work tree of the first cascoded cell, before the change below), with mcml_and2_x1 at 5.3 s a run at tt and ff against 1.2 s before. Every extra second came from one plan, B switching with A high: its session of 49 runs took 7 minutes at tt. One run of that session's first point, alone on one core, took 12.4 s, 9,961 Newton iterations for 424 time points, against 875 iterations and 0.7 s with the schematic of mcml_bias in place of the extracted one. With every parasitic capacitor of the extracted bias removed it took 875 iterations again, and a delta search over the capacitors kept the stall with only four of them left, from rep and the OTA's tail node to vcas and to the OTA's mirror node ya, 2 aF to 0.14 fF each. With abstol raised from 1e-12 to 1e-10 A it took 1,294 iterations, so the Newton steps were stalling at the current tolerance. Without the `klu` option, that is with ngspice's default sparse solver, the same deck took 875 iterations and 1.7 s: KLU's refactorisation left the solution noisy at the picoampere level.

The characterisation decks, the transient, chain and supply benches and the trees stage's transient decks now use the default solver. On that deck and on the buffer's first point at tt, the two solvers gave the same crossing times of Y against Y_N to five figures (0.43639 ns and 14.473 ns; 0.30043 ns and 14.350 ns) and the same charge drawn by the cell (3.206248e-13 C), and the buffer's and the XOR2's runs took as long or less with the sparse solver (1.30 s against 1.71 s and 1.52 s against 1.61 s, one core each). Characterisation then took 11 min 31 s in `make build` on two cores (`taskset -c 0,1`, the work tree of the commit that took the cascode off MCT), 1,285 s of sessions at 0.99 to 1.46 s a run.

## Sizing loop

The loop counts each stage's points from its grid before it simulates, and stops past the caps of the plan (`best_tail/search.py`, CAPS). The CI smoke run is `make smoke`, part of `make test`: three currents (k = 17, 18, 19), two lengths per device and every drawable W, at tt and ss, with 2 drawn points and 1 re-size. In the CI run of a fresh clone of 219f8f8 with an empty HOME on two cores (`taskset -c 0,1`), it drew one point and took 54 s, and the whole `.ci/run` took 6 min 52 s. With characterisation added (fresh clone of the characterisation commit, two cores), the smoke run took 44 s, characterisation 324 s (tt) and 337 s (ss) side by side, pytest 31 s, and the whole `.ci/run` 12 min 23 s. With the routed block and the ff corner, a fresh clone of 4fe7b70 took 21 min 51 s, of which characterisation took 743 s at a 20 ps step, and a fresh clone of af62966, at a 50 ps step, took 13 min 0 s. The trees stage added about 30 s to the smoke run (fresh clone of da2e70e: 84.5 s, whole run 13 min 12 s), and mcml_and2_x1 with its side states about 8 min to characterisation (fresh clone of 8aea879: whole run 30 min 26 s). mcml_xor2_x1, with the stage made smaller, took the whole run to 35 min 0 s (fresh clone of 1b42ee1), most of it in the sign-off run. The transient benches' time step brought it to 27 min 57 s (fresh clone of d57a3e8), and the slew index to 4 ns left it at 29 min 59 s (fresh clone of 2a442fb). The cascoded mcml_bias, with the default sparse solver in the decks, left it at 31 min 2 s (fresh clone of 2f44270), the smoke run at 78 s with its bias bench at tt and ss.

| stage | smoke plan, points a corner | full plan, points a corner | full run, points simulated | full run, seconds a point |
|---|---|---|---|---|
| load | 162 | 6,993 | 504 sweeps of 37 currents | 0.007 to 0.012 |
| tail | 30 | 1,295 | 1,744 | 0.005 to 0.009 |
| pair | 60 | 9,065 | 858 | 0.27 to 0.46 |
| trees (each of four) | 12 | 1,813 | 24 | 0.66 to 1.36 |
| transient | 12 | 1,813 | 6 | 0.8 to 1.0 |
| layout, one drawn point | 2 drawn, 1 re-size | 8 drawn, 3 re-sizes | 1 | 17 to 31 (drawing, extraction, 8 DC and 2 transient runs) |

The full runs are not part of CI. The last full run at 1.2 V (`python -m best_tail.loop mcml_buf_x1 --supply 1.2 --workers 8 --table reports/mcml_buf_x1_search.csv --write`) took 272 s on 8 cores; the seconds a point above are wall time over the workers, from that run and the two before it on 5 workers. The run at 0.7 V took 371 s on 3 workers. Points simulated are totals over the corners of the run, and a load sweep serves every current of its load.

## Rail budget

A row draws its whole tail current all the time, and a Metal1 rail of 0.44 um carries 0.44 mA at the kit's 1 mA/um. The largest tail current of mcml_buf_x1 at the DC corners is 13.05 uA at ff (the sign-off run of the sizing loop's unit, bench buf_dc), over 11 sites (5.28 um). Rows flip about their rails, so each rail feeds two rows.

| figure | value |
|---|---|
| rail current per um, two rows of buffers | 4.94 uA/um |
| current in the rail beside a strap, straps 50 um apart | 124 uA (28 % of 0.44 mA) |
| drop at mid-span on each of VDD and VSS, straps 50 um apart | 0.47 mV |
| strap spacing at which the rail beside a strap reaches 0.44 mA | 178 um |

These figures treat the row as a uniform load of buffers. mcml_bias draws 59 uA at ff over 102 um, so a rail beside it carries more. `best_tail/rails.py` places each cell's measured current where it sits in the routed DEF. On the block of `make block` (straps 49.92 um apart), the largest rail current is 0.055 mA at ff, on the VSS rail beside mcml_bias, against 0.44 mA. The note "Routed block" under doc/ gives the flow.

The row bench `benches/mcml_row.sp` (spec row `row_far_swing`) puts 32 buffers in a chain on one row fed from the mcml_bias end with no strap at all, each joined by its own rail resistance and the supply rails doubled for the row beside. A run on the extracted cells at tt and ss gave a far swing of 0.277 V and 0.280 V against 0.27 V, with a drop of 38 mV (tt) summed over VDD and VSS, which `tests/test_row_bench.py` holds to the row current times half the rail resistance.
