# mcml_xor2_x1

mcml_xor2_x1 is the library's MCML XOR2. Y is A exclusive-or B, and Y_N is its complement, so the same cell serves as an XNOR2. It stands on the library's unit (`cells/unit.toml`) and chooses its own upper and lower pairs, as mcml_and2_x1 does.

## Circuit

B steers the tail current to one of two upper pairs, and A steers the pair that B turns on. The two upper pairs drive the outputs in opposite senses, so every path from an output to the tail runs through two devices.

| device | size | drain | gate | source |
|---|---|---|---|---|
| MT | unit tail | tail | VRFN | VSS |
| MB | lower | s1 | B | tail |
| MBN | lower | s0 | B_N | tail |
| MA1 | upper (pair) | Y | A | s1 |
| MAN1 | upper (pair) | Y_N | A_N | s1 |
| MA0 | upper (pair) | Y_N | A | s0 |
| MAN0 | upper (pair) | Y | A_N | s0 |
| MP1, MP2 | unit load | Y_N, Y | VRFP | VDD |

The upper pair under the OFF lower device still carries that device's leakage, and it steers the leakage against the working pair. In subthreshold its gm over current is high, so it takes about a tenth off the gain of input A at the hot 1.08 V corners.

## Layout

The cell is 17 sites wide (8.16 um) for pair and lower lengths up to 0.52 um. The PMOS loads sit at 4.0 to 4.56 um, two fingers each, directly over the upper devices. Every NMOS shares one row (0.6 to 2.6 um) with one finger per device, in three strips: the lower pair (`s1 MB tail MBN s0`), the upper quad and the tail. The upper quad runs round the ring s0, Y_N, s1, Y and back to s0, so each output has one drain between an A gate and an A_N gate, and the strip is its own mirror image with A and A_N, Y and Y_N, and s0 and s1 exchanged. A and A_N alternate along the strip, so each pair of gate pads is joined on Metal2 (A at y = 2.7 um, A_N at 3.11 um) instead of by a poly bar.

The outputs' wiring capacitance agrees within 2 % up to L = 0.52 um (0.681 fF on Y and 0.667 fF on Y_N at 1.99/0.26 um). From L = 0.585 um a gate pitch is wider than a site, each pin beside an output costs a whole site, and the cell grows to 20 to 24 sites with the outputs' drains no longer alike. The compiler places each pinned column on the next site centre by itself and cannot keep the gaps beside the two outputs equal.

## Sizing

The cell search (`python -m best_tail.cell_search mcml_xor2_x1 --workers 6 --write --table reports/mcml_xor2_x1_search.csv`) took 862 s on 6 workers. At the library's unit no pair on the grid meets every DC row at the eight corners that the search then judged, and the nearest miss is 1.99/0.26 um for both pairs, written to `cells/mcml_xor2_x1/sizing.toml`. That table was made with one driver on each input of the DC bench. Run again with two (`python -m best_tail.cell_search mcml_xor2_x1 --workers 6` in the work tree of this landing, 507 s), the search takes the same pairs. The pairs that reach 0.12 V of NM there have longer lower devices, which cost more than a tenth of the Av and the swing.

## Benches

The DC, transient, chain and supply decks are written by `python -m best_tail.trees deck|tran|chain|supply mcml_xor2_x1` from the cell table, as for mcml_and2_x1. Every input comes through two XOR2 that pass it with the other input low, four XOR2 load the outputs, and the supply bench runs beside `sg13g2_xor2_1`.

## Liberty

The cell is in `lib/mcml_tt.lib`, `lib/mcml_ss.lib` and `lib/mcml_ff.lib`. Each input switches the output both ways, so the characteriser runs four plans at each corner, A with B low and with B high, and B with A low and with A high, and each gives an arc of its own, named by its `when` (positive unate on Y with the other input low, negative with it high). Seven slews by seven loads run to 42 fF, six of the cell's own A inputs. `verilog/mcml_xor2_x1.v` takes the slower of the two side states at each edge for its unconditioned `specify` paths, from the tt tables.

Adding the cell's four plans to the three corners would have taken the stage to about twice its CI row. The stage was made smaller by count and by time per run before the cell joined it: seven points an axis instead of nine, the levels read from the transient's own operating point, a step bounded by the truncation error at 1e-4 with 250 ps at most, each point set in place without a reset, and one pool of sessions over the three corners (note "Characterisation"). The stage took 10 min 8 s on two cores in the CI run of a fresh clone of 1b42ee1, against its 12 min row.

## Results

The figures below come from `signoff run signoff/mcml.toml` in the work tree at this landing, on the extracted cell with the real mcml_bias. The cell passes drc, lvs, lef, original, abutment, pex, logic (at the nine corners), liberty, arcs and routed. Its specification rows, judged at the corners that the limits name, are these:

| row | worst | corner | limit |
|---|---|---|---|
| swing of Y and of Y_N | 0.2443 V (ss 0.2556 V, fs 0.2487 V) | sf | 0.27 to 0.33 V |
| Av | 1.223 (A; ss 1.282, fs 1.235) | sf | 1.4 or more |
| NM | 0.1163 V (A; ss 0.1189 V, sf 0.1176 V, fs 0.1189 V) | ff_hot | 0.12 V or more |
| CMRR | 51.4 (B) | ss | 20 or more |
| VSR, lower level | 0.9505 (ss 0.9742, sf 0.9683, fs 0.9668) | ff_hot | 0.975 or more |
| VSR, upper level | 0.9825 | ff_hot | 0.975 or more |
| VSR, overall | 0.9338 (fs 0.9553) | ff_hot | 0.95 or more |
| FO4 delay | 716.0 ps (B; A 522.6 ps) | tt | 72 ps |
| FO4 delay | 813.1 ps (B; A 596.1 ps) | ss | 113 ps |
| SSR | 1.69 (tt 1.55) | ss | 5 or less |
| chain, last stage's swing | 0.2514 V (tt 0.2784 V) | ss | 0.27 to 0.33 V |
| supply ripple beside sg13g2_xor2_1 | -36.5 dB | ss | -20 dB or less |
| supply mean step | 10.55 % | tt | 2 % or less |

The DC misses are at the hot corners, ss, sf and fs at 1.08 V and ff_hot for NM and VSR, and follow from the unit, as for mcml_and2_x1. The XOR2 loses more gain than the AND2 on input A, because the upper pair under the OFF lower device steers its leakage against the working pair. B, the lower input, is the slower one. Each stage of the XOR2 chain steers with the swing that the stage before it delivers, so at ss the last stage swings 0.2514 V against 0.2556 V on the DC bench, whose inputs come through two cells of its kind. The second driver swings less than the first, and NM on A falls under 0.12 V at ss, sf and fs with it. A calculation in `tests/test_trees.py` holds the chain's swing to its steering at one point, from the stage's probed currents: in stage 3 at ss, on the schematic netlist, the lower level steers f1 = 0.9694 of the 10.71 uA tail and the upper level f2 = 0.9852 of that, the outputs' currents differ by (2 f1 - 1)(2 f2 - 1) I within 0.5 %, and the stage swings 0.2473 V where the load alone drops 0.2476 V at those two currents (DR-3). In the shared-rail bench, with ideal levels on every input, the cell swings 0.2651 V at sf, the lowest of the three gate cells. These rows stand in `signoff/pending` with their values, and `reports/supply_current.md` gives the cell beside the kit's XOR2 at tt, ss, ff and ff_hot; there the MCML cell's peak-to-peak supply current is 38 to 45 dB below the kit cell's.

The routed test block (`flow/block/`) places a three-stage XOR2 chain with a fan-out of four after the AND2 chain, and sign-off's routed check passes its DRC and LVS.
