# Characterisation of mcml_buf_x1

`best_tail/characterise.py` writes `lib/mcml_tt.lib`, `lib/mcml_ss.lib` and `lib/mcml_ff.lib` (the fast corner, for hold) from ngspice runs on the netlists that `signoff extract` writes, with the `[library]` fixture of `signoff/mcml.toml` around the cell, so every arc sees the real mcml_bias and its modelled IREF. `best_tail/verilog.py` then writes the `specify` block of `verilog/mcml_buf_x1.v` from the tt tables. Both run in `make build` (target `liberty`), and sign-off compares the committed files with the rebuilt ones.

## Thresholds

Every threshold is a share of the pin's own levels: 50 % for delay, 20 % and 80 % for slew. An MCML input's levels are the stated `levels` of `signoff/mcml.toml` (VDD - 0.3 V to VDD), and an MCML output's are the VOL and VOH that an operating point gives at the start of each corner (0.8992 V and 1.1999 V at tt, given in the header comment of each Liberty file). Sign-off reads a pin with stated levels the same way, so a delay runs from the middle of the input's swing to the middle of the output's, and a chain of cells meets at one level. An edge that does not cross one of the levels stops the run with the corner, the point, the arc and the level.

The input ramp crosses the middle of its levels at the reference time, and it lasts the Liberty slew over 0.6, as sign-off drives it.

The output's middle is not its balanced level. The PMOS load is near the edge of triode at VOL, so with both branches at half the tail current each output sits above the middle of VOL and VOH. A rising Y then crosses its middle a little before the differential input crosses zero, and a falling Y a little after. At the slowest input (1.2 ns) and the lightest load (4 fF) the rise delay is -15.0 ps at tt and -34.5 ps at ff. `tests/test_characterise.py` fails on any negative delay in the committed tables, and that case stands in `signoff/pending` (plan:test:liberty_negative_delay). The ss tables have none.

## Tables

Each corner runs one ngspice session of 81 points, nine input slews (30 ps to 1.2 ns) by nine loads (4 fF, one buffer input, to 33 fF, about eight). A point drives A and A_N with a straight ramp, as sign-off does, and takes one rise and one fall, the fall 15 ns after the rise's ramp ends. The tables keep every second slew and load, and the points between where linear interpolation would miss them by more than 2 %. Nearly every slew is kept, because that measure divides by the delay, which is small at the slowest inputs. On this build tt and ss keep eight slews and ff all nine, and the loads come to six at tt and ff and five at ss. The fall waits 15 ns because at 6 ns the heaviest loads had not settled and a delay came out 12 % short of sign-off's run, which starts each edge from the operating point.

| figure | definition |
|---|---|
| pin capacitance | charge into A (A_N) over its swing, about 4.0 fF |
| leakage, every state | tail current of the cell times VDD (13.7 uW at tt) |
| internal energy | supply energy of the cell per edge less C x VDD^2 / 2 of each switching load, split between Y and Y_N |

The `[library]` fixture feeds mcml_bias and its IREF copy from a supply source of their own, because in a block one bias serves a whole row. Sign-off's leakage and energy items then read only the cell's own VDD, and they agree with the tables at tt, ss and ff. The bias current is reported by its bench and by `python -m best_tail.rails currents`.

## Run time

The transient runs take steps of 50 ps at most. On a build of this library, 20 ps took twice as long, and the tables it gave differ from the 50 ps ones by 1.2 % in delay and 2.4 % in slew at most, at the lightest load, over the three corners. 100 ps moved the slews at tt by up to 3 %.

The tables in `lib/` were written by `make build` in the work tree on top of 6a771b4 with the fixture and threshold changes of this note, on a machine where `nproc` gives 8. The three corners ran side by side with one core each and took 204 s at tt, 208 s at ss and 196 s at ff, 2.4 to 2.6 s a point. `signoff run signoff/mcml.toml --only arcs,liberty,logic` on that build passed 69 of 69 arcs items (leakage included), 28 of 28 liberty items and 350 of 350 logic items. In CI on two cores, with a 20 ps step, the three corners took 743 s side by side, over the 12 minutes of their budget row, which is what moved the step to 50 ps.
