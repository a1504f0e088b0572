# Sizing loop

The loop picks the library's unit branch on mcml_buf_x1: the unit current Iu, the unit tail and the unit load, and with them the buffer's pair. A unit must also carry the trees of the two-level cells (mcml_and2_x1, mcml_xor2_x1, mcml_mux2_x1 and mcml_latch_x1) through their DC rows, because every cell of a row shares one bias. It follows the constrained search of Hu and Zou ("Near-threshold Computing and Performance Optimization of MOS Current Mode Logic Circuits", section "Optimization of MCML circuits"), with the corrections held in `best_tail/constraints.py`, and keeps the non-dominated points as defined by Pereira-Arroyo et al. ("Multi-objective Optimization of MCML Circuits Using a Genetic Algorithm", section 3.1). `best_tail/search.py` holds the stages before layout and `best_tail/loop.py` the layout stage, the choice and the table.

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
| trees | 259 units x 7 L = 1,813 for each tree | bounded by the transient cap |
| transient | 259 units x 7 L = 1,813 | 2,000 |
| layout | 8 drawn points, 3 re-sizes each | 8 and 3 |

A unit is one current with the narrowest load of one load L, so 37 x 7 units is the most the load stage can keep.

## Stages

- **Load.** One PMOS load, drain one swing (0.3 V) below VDD, gate swept from 0 to 1.4 V in `benches/search/load_stage.sp`. Each grid current gives the VRFP at which the load carries it. A load is kept when that VRFP lies inside the locked range of mcml_bias less 50 mV at every corner of the run, and for each load L only the narrowest such load is kept. The locked range is `cells/mcml_bias/locked_range.toml`, written from the bias rows of a sign-off run. At 0.7 V the bias is ideal and any gate voltage is taken.
- **Tail.** `benches/search/tail_stage.sp` copies the unit diode into a tail under the widest pair of the grid with resistor loads. For each current and tail L the least W is found by bisection at which the copy carries at least 99 % of the diode's current at tt and the tail is in saturation (VDS above the model's VDSAT) at the corner with the least headroom (ss_cold, or ss where the run has no ss_cold). That W must also keep the copy under 101 % at tt and CMRR at 20 or more at every corner. Of the tail lengths, the device of least area is kept. The plan names no corner for the 1 % match; at every corner it cannot hold, because VDD moves by 10 % between corners and the tail's VDS moves with it.
- **Pair.** The checker's own DC bench, `benches/mcml_buf_x1_dc.sp`, runs on a netlist of the buffer with its sizes as parameters and an mcml_bias made of the unit diode fed with Iu, the replica branch and an ideal amplifier (gain 1000, clamped at the rails, 1 nF on VRFP). For each unit and pair L the least pair W that meets Av, NM and VSR at every corner that each row names, with VRFP inside the window, is found by bisection. The DC runs take the nine corners of the NM, CMRR and VSR rows, and swing and Av are not judged at ff_hot. A point stops at the first corner it fails, and the hot 1.08 V corners run first because gain is lowest there.
- **Trees.** Every unit that has a buffer pair runs the DC bench of each two-level tree (`benches/mcml_and2_x1_dc.sp` and the three others, written by `python -m best_tail.trees deck CELL`) at every DC corner of the run, with both pairs of the tree at the widest point of the grid (1.99/0.26 um) and the replica of mcml_bias on the buffer's pair. Each input pair of the tree comes through two cells of its own kind that pass one input, and four cells load its outputs. The bench steps through every input vector in one DC sweep, moving each input over half a step, so a latch holds its state from one vector to the next as it would under a slow input. It reads the swing of each output (the lowest high level less the highest low level, and the largest spread, which must stay under 0.33 V), Av, NM and CMRR on every input at its balanced point with the other inputs at the levels that let it steer the output, and the OFF currents of every level from copies of the pair devices. The latch's CLK input has no balanced point, because its held state makes the transfer jump, so it is judged on NM alone: one sweep first passes D at the level opposite to the one it will hold, lets CLK fall to hold it, moves D to oppose it and then raises CLK through the measured part. A unit that fails any tree is dropped, and the table names the cell, the row, the input and the corner. Where no unit carries every tree, the units with the fewest failing tree rows (then the least shortfall) go on, so that the library still has a unit, and their tree rows stand in `signoff/pending`.
- **Transient.** `benches/mcml_buf_x1_tran.sp` on the same netlists at tt and ss. Points past SSR 5 are dropped, points past t_required are kept and marked.
- **Pre-layout front.** Delay at tt, power (VDD x Iu) and the area that the stick compiler places are filtered, and at most 8 points spread evenly in delay go on.
- **Layout.** Each point is drawn with its own mcml_bias (the replica takes the buffer's pair, and the rppd segments take the length that makes IREF = vref / R equal Iu at tt across the forty-eight of the reference string; the swing resistor is twenty-four of them, fed by two copies of Iu), both are extracted with `signoff extract`, and the DC and transient benches run again on the extracted cells with the real bias at every corner of the run. A point that fails is moved one drawable grid step, pair W first, then load W, then one current step down, at most 3 times.
- **Choice.** The passing drawn points are filtered on delay, power and drawn area. Of the units that fail the fewest tree rows, the point that meets t_required with the least power is chosen, and where none does, the fastest. A re-size that moves the load or the current judges the new unit on the trees first. A re-size of the pair moves the replica too, and the trees are not judged again for that.

The swing resistor of mcml_bias grew from ten to twenty rppd segments for the loop. With twenty, a current under about 9.7 uA needs a segment longer than the 2.8 um that the resistor row holds, and the units that carry the two-level trees lie at 4.76 to 6.73 uA (DR-28). The reference string now has forty-eight segments, and the swing resistor twenty-four fed by two copies of Iu, which drop the same voltage. That holds every grid current from 4.76 to 13.45 uA, 2.33 um long at 4.76 uA and 0.82 um at 11.31 uA, between the 2.8 um that the row holds and the 0.5 um least length of rppd. The compensation resistor of the replica loop is three more segments of the same size, so it follows 1 / Iu with them.

## Results

The tables and the unit come from `make size` in the work tree at the landing of the trees stage, on 8 workers: `python -m best_tail.loop mcml_buf_x1 --supply 1.2 --workers 8 --table reports/mcml_buf_x1_search.csv --write` took 364 s, and the 0.7 V run with `--study` took 177 s. `doc/mcml_buf_x1_front.png` was drawn by `python -m best_tail.plot` on the two tables. The search chose the same unit and pair as the buffer-only search before it, so `cells/unit.toml` and the two sizing files are unchanged, and so are the views built from them.

| | value |
|---|---|
| unit current Iu | 11.31 uA (k = 18) |
| unit tail | 0.30/0.52 um, one finger |
| unit load | 0.95/0.52 um, two fingers |
| buffer pair | 1.86/0.26 um, two fingers |
| swing resistor segment | 0.5/2.355 um, twenty in series (0.5/0.82 um since the swing reference was cascoded: forty-eight in the reference string, twenty-four in the swing resistor fed by two copies of Iu) |
| FO4 delay of the buffer, before layout | 352.9 ps at tt, 377.6 ps at ss |
| FO4 delay of the buffer, extracted, real bias | 381.4 ps at tt, 440.7 ps at ss |
| power, VDD x Iu | 13.6 uW |
| buffer width | 11 sites (26.6 um2) |

At 1.2 V the load stage kept 71 unit loads at 14 currents, and the tail stage found a tail for 5 of those currents, none of them below 11.31 uA. Below that current no tail on the grid copies the diode within 1 %. The pair's gate-source voltage falls with the current, so the tail node rises while the diode's drain (its own gate) falls, and the copy carries more than the diode: at 9.51 uA the best tail (0.30/0.65 um) carries 1.0112 of the diode's current at tt. Only the 11.31 uA unit had a buffer pair that meets Av, NM and VSR at all eight DC corners, with three loads (0.95/0.52, 1.08/0.585 and 1.21/0.65 um). Higher currents fail Av and NM at sf, ss and fs, and the pair cannot grow past 1.99 um to win the gain back.

None of the three units carries every tree. The one with the least shortfall (load 0.95/0.52 um) went on as the nearest miss, and it was drawn, extracted with its own mcml_bias, and met every DC row of the buffer at every DC corner. The rows that bind each cell at this unit are below, each the worst value over the eight DC corners before layout, with the trees' pairs at 1.99/0.26 um. That study drove each input of a tree through one cell of its kind and judged nothing at ff_hot. The decks now take two, the NM, CMRR and VSR rows now hold at ff_hot too, and the study has not been run again since.

| cell | binding rows (worst value and corner) |
|---|---|
| mcml_buf_x1 | none of the DC rows; delay 381.4 ps at tt against 72 ps |
| mcml_and2_x1 | swing 0.2529 V (Y_N, sf), Av of A 1.366 (sf), NM of A 0.1155 V (sf), CMRR of A 15.76 (fs), lower-level VSR 0.9663 (fs) |
| mcml_xor2_x1 | swing 0.2501 V (sf), Av of A 1.225 (sf), lower-level VSR 0.9665 (fs) |
| mcml_mux2_x1 | swing 0.2506 V (Y_N, sf), Av of S 1.362 (sf), NM of A0 0.1135 V (sf), CMRR of A1 15.84 (fs), lower-level VSR 0.9663 (fs) |
| mcml_latch_x1 | swing 0.2513 V (sf), NM of CLK 0.0657 V (fs, and under 0.12 V at tt too), lower-level VSR 0.9736 (fs) |

Every failing row is at the 1.08 V corners, and the latch's CLK margin fails at tt as well. A held latch flips when CLK is still below its balanced point (about 0.17 V below at ss), because the D pair overcomes the hold pair before it has half the tail. The upper level's VSR and the overall VSR pass in every tree. The fastest point that meets every DC row is the buffer's 381.4 ps at tt. No tree meets every DC row at a unit that the tail stage allows, and the unit search runs no transient of the trees, so they report no delay here (mcml_and2_x1 reports its own in the note "mcml_and2_x1"). These rows stand in `signoff/pending`.

`signoff run signoff/mcml.toml` on the cells of this unit gave Av 1.41 and NM 0.122 V at sf (the least), swing 0.287 to 0.307 V, CMRR 52 or more and VSR 0.99 or more for the buffer. The bias phase margin was 58.7 degrees at ff, so the OTA's PMOS mirror devices were shortened in `cells/mcml_bias/sizing.toml` from 6.92/0.52 um to 5.2/0.39 um, which gave 63.1 degrees. Open for the buffer are the delay rows and the supply mean step, listed in `signoff/pending` with their values.

The vref of the IREF fixture was moved from 0.295 V to 0.302 V so that the driven swing at tt sits at the middle of its window (0.301 V) at this unit. At 0.295 V the buffer's NM at sf was 0.1181 V.

The locked VRFP range in `cells/mcml_bias/locked_range.toml` was measured again on mcml_bias once its swing copy was cascoded, its capacitor given a zero resistor and the cascode taken off MCT, at the chosen unit. The bias rows of that sign-off run (the work tree of the commit that took the cascode off MCT) give a margin of 97.8 mV or more at every corner.

At 0.7 V, with ideal bias, tails exist only at 0.59 to 1.0 uA, and no pair meets Av, NM and VSR at tt_nt and ss_nt, so no unit reaches the trees stage. The best buffer reaches Av 1.14 and NM 0.06 V. As the plan expected, the kit's threshold leaves too little overdrive at 0.7 V, and no buffer is reported there.
