# Characterisation

`best_tail/characterise.py` writes `lib/mcml_tt.lib`, `lib/mcml_ss.lib` and `lib/mcml_ff.lib` (the fast corner, for hold) for mcml_buf_x1, mcml_and2_x1 and mcml_xor2_x1, from ngspice runs on the netlists that `signoff extract` writes. The `[library]` fixture of `signoff/mcml.toml` stands around the cell, so every arc sees the real mcml_bias and its modelled IREF. `best_tail/verilog.py` then writes the `specify` block of each cell's Verilog model from the tt tables. Both run in `make build` (target `liberty`, cells `LIB_CELLS`), and sign-off compares the committed files with the rebuilt ones.

## Arcs and side states

A cell is characterised one input at a time. For each input, every level of the other inputs at which that input switches the output is a plan, and each plan is one ngspice session: the input pair ramps up and down while the other inputs hold their stated levels. mcml_buf_x1 has one plan. mcml_and2_x1 has two, A with B high and B with A high. mcml_xor2_x1 has four, each input with the other low and with it high.

Plans of one input that switch the output the same way share a timing arc, whose tables are the slowest of theirs point by point. An input that switches the output both ways, as in an XOR2 or the select of a MUX2, gets one arc for each plan, named by its `when`. The arcs from X and from X_N carry the same tables with opposite senses, because the pair switches together. Each output's internal power tables take half of the edge's energy.

## Thresholds

Every threshold is a share of the pin's own levels: 50 % for delay, 20 % and 80 % for slew. An MCML input's levels are the stated `levels` of `signoff/mcml.toml` (VDD - 0.3 V to VDD). An MCML output's levels are its own VOL and VOH in the two input states of the plan. An operating point of every input state gives them at the start of each corner, and the same session gives the leakage. Sign-off reads a pin with stated levels the same way, so a delay runs from the middle of the input's swing to the middle of the output's, and a chain of cells meets at one level. An edge that does not cross one of the levels stops the run with the corner, the point, the arc and the level.

The two outputs of a two-level cell have different levels, because each carries different leakage when it is high and a different path pulls it low. Thresholds shared between them put the 20 % and 80 % points of mcml_and2_x1's Y_N in the wrong place, and the slew of its slow falling edge came out up to 19 % long against sign-off's run. With each output on its own levels, sign-off's arcs agree within 3.5 % at every point they check.

The input ramp crosses the middle of its levels at the reference time, and it lasts the Liberty slew over 0.6, as sign-off drives it.

The output's middle is not its balanced level. The PMOS load is near the edge of triode at VOL, so with both branches at half the tail current each output sits above the middle of VOL and VOH. A rising output then crosses its middle a little before the differential input crosses zero, and a falling one a little after. The slower the input, the longer the output spends near its balanced level, so the lead grows with the input slew. At the slowest input (4 ns) and the lightest load the least rise delay of mcml_buf_x1 is -539 ps at tt, -503 ps at ss and -562 ps at ff, and the rise delays turn positive between 18 fF and 28 fF (the tables of `make liberty` in the work tree on d57a3e8, with the slew index of this note). With the earlier index, which ended at 1.2 ns, the least was -18.6 ps at tt. `tests/test_characterise.py` fails on any negative delay in the committed tables, and that case stands in `signoff/pending` (plan:test:liberty_negative_delay).

## Tables

Each plan runs 49 points, seven input slews (30 ps to 4 ns, each about 2.2 times the one before) by seven loads (4 fF, one buffer input, to 42 fF, six inputs A of mcml_xor2_x1, which drive both of its upper pairs). A point drives the input pair with a straight ramp, as sign-off does, and takes one rise and one fall, the fall 14 ns after the rise's ramp ends. The tables keep every second slew and load, and the points between where linear interpolation would miss them by more than 2 %. Nearly every slew is kept, because that measure divides by the delay, which is small at the slowest inputs. Seven points an axis is what the kit's own tables have; at nine, three corners of the three gate cells would take about twice the stage's CI row.

The last slew, 4 ns, is the library's `default_max_transition`. Each output's `max_capacitance` is the load at which its slowest transition, over every arc, edge and input slew up to 4 ns, reaches 4 ns, read linearly between the loads of its tables (`load_at_limit`). It comes to 34.3 to 38.9 fF over the three cells and corners, about eight buffer inputs. A cell driven by another within these limits is therefore never looked up past the slew index, and `tests/test_characterise.py` checks every transition of the committed tables up to each pin's `max_capacitance` against the limit. The slowest transitions are the falling ones at the heaviest load, up to 3.8 ns at 42 fF with a 1.2 ns input and 4.4 ns with a 4 ns input. With the index ending at 1.2 ns, a cell driven by a heavily loaded output was timed by extrapolation. Characterisation on two cores took 655 s with this index and 666 s with the old one, run side by side on their own cores.

| figure | definition |
|---|---|
| pin capacitance | charge into each input pin over its swing, the mean over the plans that switch it |
| leakage, every state | standing current of the cell's own supply times VDD, in every input state |
| internal energy | supply energy of the cell per edge less C x VDD^2 / 2 of each switching load, split between the two outputs |

The `[library]` fixture feeds mcml_bias and its IREF copy from a supply source of their own, because in a block one bias serves a whole row. Sign-off's leakage and energy items then read only the cell's own VDD, and they agree with the tables at tt, ss and ff. The bias current is reported by its bench and by `python -m best_tail.rails currents`.

## Run time

The time step follows the truncation error at a relative tolerance of 1e-4, and 250 ps is the largest step, which binds only in the flat stretches between edges. A session of 81 points of mcml_xor2_x1 at tt (plan A with B low) took 106 s against 199 s at the earlier 50 ps and 1e-3, and the tables moved by at most 1.6 ps in delay and 1.1 % in slew at tt and ss. On nine of those points at tt, against a run at 5 ps and 1e-5, the new setting stayed within 3.0 ps (0.5 %) in delay and 1.2 % in slew, and the old one within 1.6 ps and 0.6 %. At 250 ps and 1e-3 the slews moved by up to 4.3 %. These runs were made in the work tree by a script that is not committed, on a machine where `nproc` gives 8.

The cell's levels and standing current are read from the transient's first point, its operating point, so a point runs no second operating point. That alone took the same session from 219 s to 199 s with the same tables. Each point after the first is then set in place by `alter` lines (`point_alters`): the two load capacitors, the input pair's piecewise-linear edges and the ramp's probe, which the deck's parameters would give at that slew and load. A `reset` would parse the extracted mcml_bias and its fixture again at every point, about 0.5 s of the 1.6 s that a point took. A session of 49 points of mcml_xor2_x1 at tt (plan A with B high) took 63 s against 80 s with a reset a point, and the tables of the two agreed within 1e-6; `tests/test_characterise.py` holds two points of the buffer, a fast and a slow edge at the lightest and heaviest loads, to 1e-4.

The fall waits 14 ns after the rise. An output's low level follows the tail current, which recovers over about 10 ns after an edge: in that session at 6 fF, Y_N was 19 mV above its final low level 2 ns after the edge, 8 mV at 3 ns and under 1 mV at 8 ns. With the wait cut to 3 ns at the lightest loads, the second edge's delay moved by up to 12 %, so the wait stays the same at every load. Sign-off's arcs agreed within 3.5 % at 12 ns and 33 fF, against 3.3 % at 15 ns.

One process characterises the three corners, and every plan of every cell and corner waits in one pool of as many ngspice sessions as the machine has cores (`--workers`, `nproc` in the Makefile). Three processes side by side on two cores left one core idle while the last corner finished. `taskset -c 0,1 make liberty` in the work tree at the landing of mcml_xor2_x1, on a machine where `nproc` gives 8, took 9 min 56 s: a corner took 41 to 46 s of sessions for mcml_buf_x1 (49 runs), 102 to 123 s for mcml_and2_x1 (98 runs) and 195 to 262 s for mcml_xor2_x1 (196 runs), 0.85 to 1.34 s a run. The CI run of the commit before, with three processes and a reset at every point, took 12 min 33 s, and the CI run of a fresh clone of 1b42ee1 10 min 8 s. The committed tables were then written by `make views` on all eight cores in 3 min 14 s, and `signoff run signoff/mcml.toml` on the tables of that landing passed 665 of 665 arcs items and 60 of 60 liberty items.
