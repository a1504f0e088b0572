# Characterisation of mcml_buf_x1

`best_tail/characterise.py` writes `lib/mcml_tt.lib`, `lib/mcml_ss.lib` and `lib/mcml_ff.lib` (the fast corner, for hold) from ngspice runs on the netlists that `signoff extract` writes, with the `[library]` fixture of `signoff/mcml.toml` around the cell, so every arc sees the real mcml_bias and its modelled IREF. `best_tail/verilog.py` then writes the `specify` block of `verilog/mcml_buf_x1.v` from the tt tables. Both run in `make build` (target `liberty`), and sign-off compares the committed files with the rebuilt ones.

## Thresholds

Each corner starts with an operating point that gives VOL and VOH of the cell's outputs. The delay threshold is the middle of that swing and the slew thresholds are 20 % and 80 % of it, all written as a share of VDD (87.46 %, 79.94 % and 94.98 % at tt). An edge that does not cross one of them stops the run with the corner, the point, the arc and the level.

Sign-off applies an input threshold to the input's own levels (VDD - 0.3 V to VDD) and an output threshold to 0 to VDD. The tables follow that convention, because it is the one their arcs are judged by. With the same percentage on both, the input reference sits at 1.1625 V and the output's at 1.05 V at tt, so the delays fall below zero at the largest input slews. This stands in `signoff/pending` (plan:views:liberty_thresholds).

## Tables

Each corner runs one ngspice session of 81 points, nine input slews (30 ps to 1.2 ns) by nine loads (4 fF, one buffer input, to 33 fF, about eight). A point drives A and A_N with a straight ramp, as sign-off does, and takes one rise and one fall, the fall 15 ns after the rise's ramp ends. The tables keep every second slew and load, and the points between where linear interpolation would miss them by more than 2 %. Every slew is kept in practice, because that measure divides by the delay, which is near zero where the delays cross zero, and the loads come to six at tt, five at ss and seven at ff. The fall waits 15 ns because at 6 ns the heaviest loads had not settled and a delay came out 12 % short of sign-off's run, which starts each edge from the operating point.

| figure | definition |
|---|---|
| pin capacitance | charge into A (A_N) over its swing, about 4.0 fF |
| leakage, every state | tail current of the cell times VDD (13.7 uW at tt) |
| internal energy | supply energy of the cell per edge less C x VDD^2 / 2 of each switching load, split between Y and Y_N |

Sign-off's leakage item sums every source of its run, and the fixture feeds mcml_bias from the cell's own VDD, so it reads about 75 uW at tt against the 13.7 uW of the tail. That item stands in `signoff/pending` with a reason that starts with `tool:`. One bias serves a whole row, so the Liberty file states the tail alone.

## Run time

The transient runs take steps of 50 ps at most. On a build of this library, 20 ps took twice as long, and the tables it gave differ from the 50 ps ones by 1.2 % in delay and 2.4 % in slew at most, at the lightest load, over the three corners. 100 ps moved the slews at tt by up to 3 %.

The last build on this machine took 177 s at tt, 183 s at ss and 178 s at ff, side by side with one core each, 2.2 s a point (`make liberty`). In CI on two cores, with a 20 ps step, the three corners took 743 s side by side, over the 12 minutes of their budget row, which is what moved the step to 50 ps.
