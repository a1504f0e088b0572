# Characterisation

`best_tail/characterise.py` writes `lib/mcml_tt.lib`, `lib/mcml_ss.lib` and `lib/mcml_ff.lib` (the fast corner, for hold) for mcml_buf_x1 and mcml_and2_x1, from ngspice runs on the netlists that `signoff extract` writes. The `[library]` fixture of `signoff/mcml.toml` stands around the cell, so every arc sees the real mcml_bias and its modelled IREF. `best_tail/verilog.py` then writes the `specify` block of each cell's Verilog model from the tt tables. Both run in `make build` (target `liberty`, cells `LIB_CELLS`), and sign-off compares the committed files with the rebuilt ones.

## Arcs and side states

A cell is characterised one input at a time. For each input, every level of the other inputs at which that input switches the output is a plan, and each plan is one ngspice session: the input pair ramps up and down while the other inputs hold their stated levels. mcml_buf_x1 has one plan. mcml_and2_x1 has two, A with B high and B with A high.

Plans of one input that switch the output the same way share a timing arc, whose tables are the slowest of theirs point by point. An input that switches the output both ways, as in an XOR2 or the select of a MUX2, gets one arc for each plan, named by its `when`. The arcs from X and from X_N carry the same tables with opposite senses, because the pair switches together. Each output's internal power tables take half of the edge's energy.

## Thresholds

Every threshold is a share of the pin's own levels: 50 % for delay, 20 % and 80 % for slew. An MCML input's levels are the stated `levels` of `signoff/mcml.toml` (VDD - 0.3 V to VDD). An MCML output's levels are its own VOL and VOH in the two input states of the plan. An operating point of every input state gives them at the start of each corner, and the same session gives the leakage. Sign-off reads a pin with stated levels the same way, so a delay runs from the middle of the input's swing to the middle of the output's, and a chain of cells meets at one level. An edge that does not cross one of the levels stops the run with the corner, the point, the arc and the level.

The two outputs of a two-level cell have different levels, because each carries different leakage when it is high and a different path pulls it low. Thresholds shared between them put the 20 % and 80 % points of mcml_and2_x1's Y_N in the wrong place, and the slew of its slow falling edge came out up to 19 % long against sign-off's run. With each output on its own levels, sign-off's arcs agree within 3.5 % at every point they check.

The input ramp crosses the middle of its levels at the reference time, and it lasts the Liberty slew over 0.6, as sign-off drives it.

The output's middle is not its balanced level. The PMOS load is near the edge of triode at VOL, so with both branches at half the tail current each output sits above the middle of VOL and VOH. A rising output then crosses its middle a little before the differential input crosses zero, and a falling one a little after. At the slowest inputs and the lightest loads the rise delay falls below zero, by up to 18.8 ps (tt) and 37.7 ps (ff) for mcml_buf_x1 and 39.7 ps (tt), 7.1 ps (ss) and 59.2 ps (ff) for mcml_and2_x1. `tests/test_characterise.py` fails on any negative delay in the committed tables, and that case stands in `signoff/pending` (plan:test:liberty_negative_delay).

## Tables

Each plan runs 81 points, nine input slews (30 ps to 1.2 ns) by nine loads (4 fF, one buffer input, to 33 fF, about eight). A point drives the input pair with a straight ramp, as sign-off does, and takes one rise and one fall, the fall 12 ns after the rise's ramp ends. The tables keep every second slew and load, and the points between where linear interpolation would miss them by more than 2 %. Nearly every slew is kept, because that measure divides by the delay, which is small at the slowest inputs.

| figure | definition |
|---|---|
| pin capacitance | charge into each input pin over its swing, the mean over the plans that switch it |
| leakage, every state | standing current of the cell's own supply times VDD, in every input state |
| internal energy | supply energy of the cell per edge less C x VDD^2 / 2 of each switching load, split between the two outputs |

The `[library]` fixture feeds mcml_bias and its IREF copy from a supply source of their own, because in a block one bias serves a whole row. Sign-off's leakage and energy items then read only the cell's own VDD, and they agree with the tables at tt, ss and ff. The bias current is reported by its bench and by `python -m best_tail.rails currents`.

## Run time

The transient runs take steps of 50 ps at most. On an earlier build, 20 ps took twice as long, and the tables it gave differed from the 50 ps ones by 1.2 % in delay and 2.4 % in slew at most. The fall waits 12 ns after the rise. The slowest output edge, a fall of 3 ns at 33 fF, has settled by then, and sign-off's arcs agreed within 3.5 % at 12 ns against 3.3 % at 15 ns. At 10 ns the ss tables moved by up to 2.8 % from those at 15 ns.

The tables in `lib/` were written by `make liberty` in the work tree at the landing of mcml_and2_x1, on a machine where `nproc` gives 8, the three corners side by side with one core each. A corner took 136 to 141 s of sessions for mcml_buf_x1 (81 runs) and 314 to 371 s for mcml_and2_x1 (162 runs), 1.7 to 2.3 s a run, and the whole target 8 min 38 s (23 min 52 s of processor time). `signoff run signoff/mcml.toml --only arcs,liberty` on those files passed 265 of 265 arcs items and 44 of 44 liberty items.
