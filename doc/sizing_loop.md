# Sizing loop

The loop picks the library's unit branch on mcml_buf_x1: the unit current Iu, the unit tail and the unit load, and with them the buffer's pair. It follows the constrained search of Hu and Zou ("Near-threshold Computing and Performance Optimization of MOS Current Mode Logic Circuits", section "Optimization of MCML circuits"), with the corrections held in `best_tail/constraints.py`, and keeps the non-dominated points as defined by Pereira-Arroyo et al. ("Multi-objective Optimization of MCML Circuits Using a Genetic Algorithm", section 3.1). `best_tail/search.py` holds the stages before layout and `best_tail/loop.py` the layout stage, the choice and the table.

```
make size CELL=mcml_buf_x1                       # full study at 1.2 V and 0.7 V, writes cells/ and reports/
python -m best_tail.loop mcml_buf_x1 --smoke      # CI sub-grid, tt and ss, 2 drawn points, 1 re-size
```

## Grid and counts

W runs from 0.30 to 1.99 um and L from 0.26 to 0.65 um in 65 nm steps, and Iu is 0.5 uA x 2^(k/4) for k = 0 to 36. Only the W that the buffer's stick diagram draws exactly are simulated, and the run logs how many it leaves out:

- The tail is one finger in a 0.55 um band, so it runs from 0.30 to 0.495 um.
- The pair and the load are two fingers each. A finger must hold a contact with its Activ enclosure (0.30 um) and lie on the 5 nm drawing grid, so W is 0.69, 0.82 ... 1.99 um, and the load stops at 1.73 um.
- The buffer cannot fold, because its A bar would cross M2 once mirrored.

The compiler refuses a finger that is off the grid or too narrow for its contact, rather than snapping it, so a drawn W always equals the netlist's. The limits stand in `signoff/pending` (plan:test:buffer_fold).

Each stage counts its points from the grid before anything is simulated and stops past its cap:

| stage | points a corner, full grid | cap |
|---|---|---|
| load | 37 currents x 27 W x 7 L = 6,993 | 8,000 |
| tail | 37 x 7 L x 5 bisection steps = 1,295 | 1,400 |
| pair | 259 units x 7 L x 5 bisection steps = 9,065 | 20,000 |
| transient | 259 units x 7 L = 1,813 | 2,000 |
| layout | 8 drawn points, 3 re-sizes each | 8 and 3 |

A unit is one current with the narrowest load of one load L, so 37 x 7 units is the most the load stage can keep.

## Stages

- **Load.** One PMOS load, drain one swing (0.3 V) below VDD, gate swept from 0 to 1.4 V in `benches/search/load_stage.sp`. Each grid current gives the VRFP at which the load carries it. A load is kept when that VRFP lies inside the locked range of mcml_bias less 50 mV at every corner of the run, and for each load L only the narrowest such load is kept. The locked range is `cells/mcml_bias/locked_range.toml`, written from the bias rows of a sign-off run. At 0.7 V the bias is ideal and any gate voltage is taken.
- **Tail.** `benches/search/tail_stage.sp` copies the unit diode into a tail under the widest pair of the grid with resistor loads. For each current and tail L the least W is found by bisection at which the copy carries at least 99 % of the diode's current at tt and the tail is in saturation (VDS above the model's VDSAT) at the corner with the least headroom (ss_cold, or ss where the run has no ss_cold). That W must also keep the copy under 101 % at tt and CMRR at 20 or more at every corner. Of the tail lengths, the device of least area is kept. The plan names no corner for the 1 % match; at every corner it cannot hold, because VDD moves by 10 % between corners and the tail's VDS moves with it.
- **Pair.** The checker's own DC bench, `benches/mcml_buf_x1_dc.sp`, runs on a netlist of the buffer with its sizes as parameters and an mcml_bias made of the unit diode fed with Iu, the replica branch and an ideal amplifier (gain 1000, clamped at the rails, 1 nF on VRFP). For each unit and pair L the least pair W that meets Av, NM and VSR at every corner, with VRFP inside the window, is found by bisection. A point stops at the first corner it fails, and the hot 1.08 V corners run first because gain is lowest there.
- **Transient.** `benches/mcml_buf_x1_tran.sp` on the same netlists at tt and ss. Points past SSR 5 are dropped, points past t_required are kept and marked.
- **Pre-layout front.** Delay at tt, power (VDD x Iu) and the area that the stick compiler places are filtered, and at most 8 points spread evenly in delay go on.
- **Layout.** Each point is drawn with its own mcml_bias (the replica takes the buffer's pair, and the twenty swing segments take the length that makes IREF = vref / R equal Iu at tt), both are extracted with `signoff extract`, and the DC and transient benches run again on the extracted cells with the real bias at every corner of the run. A point that fails is moved one drawable grid step, pair W first, then load W, then one current step down, at most 3 times.
- **Choice.** The passing drawn points are filtered on delay, power and drawn area. Of those that meet t_required the one with the least power is chosen, and where none does, the fastest.

The swing resistor of mcml_bias grew from ten to twenty rppd segments for the loop. With ten segments, a current under about 17 uA needs a segment longer than the 3.66 um resistor row holds, and those are the currents at which the buffer has gain at the hot corners.

## Results

The chosen unit and pair were written by `python -m best_tail.loop mcml_buf_x1 --supply 1.2 --workers 8 --table reports/mcml_buf_x1_search.csv --write`, and `doc/mcml_buf_x1_front.png` by `python -m best_tail.plot` on the two tables. These are the steps of `make size`.

| | value |
|---|---|
| unit current Iu | 11.31 uA (k = 18) |
| unit tail | 0.30/0.52 um, one finger |
| unit load | 0.95/0.52 um, two fingers |
| buffer pair | 1.86/0.26 um, two fingers |
| swing resistor segment | 0.5/2.355 um, twenty in series |
| FO4 delay, extracted, real bias | 381.5 ps at tt, 440.3 ps at ss |
| power, VDD x Iu | 13.6 uW |
| buffer width | 11 sites (26.6 um2) |

At 1.2 V the load stage kept 71 unit loads at 14 currents, the tail stage found a tail for 5 of those currents, and only the 11.31 uA unit had a pair that meets Av, NM and VSR at all eight DC corners, with three loads. All three miss t_required, so the fastest was drawn. Extracted, with its own mcml_bias, it met every DC row at every DC corner, and it is the chosen point. Higher currents fail Av and NM at sf, ss and fs, and the pair cannot grow past 1.99 um to win the gain back.

`signoff run signoff/mcml.toml` on the rebuilt cells then gave Av 1.41 and NM 0.122 V at sf (the least), swing 0.287 to 0.307 V, CMRR 52 or more and VSR 0.99 or more. The bias phase margin was 58.7 degrees at ff, so the OTA's PMOS mirror devices were then shortened in `cells/mcml_bias/sizing.toml` from 6.92/0.52 um to 5.2/0.39 um, which gave 63.1 degrees. The loop's table predates that change. Open are the delay rows and the supply mean step (5.3 % at tt, the switching charge being a larger share of a smaller tail current), listed in `signoff/pending` with their values.

The vref of the IREF fixture was moved from 0.295 V to 0.302 V so that the driven swing at tt sits at the middle of its window (0.301 V) at this unit. At 0.295 V the buffer's NM at sf was 0.1181 V.

The locked VRFP range in `cells/mcml_bias/locked_range.toml` was measured on mcml_bias before the loop changed its unit. At the chosen unit the bias rows give a margin of 99 mV or more at every corner.

At 0.7 V (`python -m best_tail.loop mcml_buf_x1 --supply 0.7 --table reports/mcml_buf_x1_search_0v7.csv`, run before vref moved, which the ideal bias does not use), with ideal bias, tails exist only at 0.59 to 1.0 uA, and no pair meets Av, NM and VSR at tt_nt and ss_nt. The best reaches Av 1.14 and NM 0.06 V. As the plan expected, the kit's threshold leaves too little overdrive at 0.7 V, and no buffer is reported there.
