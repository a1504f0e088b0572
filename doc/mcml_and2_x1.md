# mcml_and2_x1

mcml_and2_x1 is the library's balanced MCML AND2. Y is A and B, and Y_N is its complement, so the same cell serves as a NAND2 by crossing its outputs. Its unit tail and loads are the library's unit (`cells/unit.toml`), and the cell chooses its own upper and lower pairs.

## Circuit

B steers the tail current between two branches, and A steers the branch that B turns on. Every pull-down path of Y and Y_N runs through two devices: the B_N branch reaches Y through an always-on device (MON, gate at VDD) of the upper pair's size. Both lower devices then drain into nodes at the same level, and B switches at the middle of its swing. In the plain tree B_N drains straight into Y, which moves B's switching point by 29 mV and costs NM on B.

| device | size | drain | gate | source |
|---|---|---|---|---|
| MT | unit tail | tail | VRFN | VSS |
| MB | lower | up | B | tail |
| MBN | lower | nb | B_N | tail |
| MA | upper (pair) | Y_N | A | up |
| MAN | upper (pair) | Y | A_N | up |
| MON | upper (pair) | Y | VDD | nb |
| MP1, MP2 | unit load | Y_N, Y | VRFP | VDD |

The cell table in `best_tail/netlist.py` holds these devices, and the schematic is written from it like every other cell's.

## Layout

The cell is 16 sites wide (7.68 um) on the 5.04 um template. The PMOS loads sit in one row at 4.0 to 4.56 um, two fingers each, high enough that the Y and Y_N pins clear the VRFP rail. Every NMOS shares one row (0.6 to 2.6 um) with one finger per device, in three strips: the tail, then the upper devices (`Y_N MA up MAN Y MON nb`), then the lower pair (`nb MBN tail MB up`). With one finger a device can take any W of the grid up to 2 um, and a row of two-finger devices cannot hold the W of the grid with an odd number of 5 nm steps. The nodes up and tail run on Metal2, nb on a short Metal1 strap. MT's gate pad goes to the VRFN rail through a tap, and MON's gate to VDD.

The width depends on the lengths alone: 16 sites up to L = 0.52 um in both pairs, 18 to 22 sites at 0.585 and 0.65 um. Extracted at 1.99/0.26 um, Y carries 0.75 fF of wiring and Y_N 0.54 fF. The straps are alike, and the difference is Y's coupling to MON's VDD tap, which sits beside the shared Y drain.

## Sizing

The cell search (`python -m best_tail.cell_search mcml_and2_x1`) keeps the unit and scans the pairs. At each pair of lengths it finds by bisection the least upper W, with the lower pair at the widest, that meets every DC row at its corners on the DC bench (eight for swing and Av, and ff_hot as well for NM, CMRR and VSR), and then the least lower W with that upper pair. Points then go through the transient bench, the Pareto filter and the layout stage with its re-sizes, as in the unit search. When no pair meets every row, the widest pairs at each pair of lengths are judged at every corner, and those that fail the fewest rows with the least shortfall go on.

At the library's unit (11.31 uA) no pair on the grid meets every DC row, because the unit itself cannot carry the two-level trees (see the note "Sizing loop"). The nearest miss is an upper pair of 1.99/0.325 um and a lower pair of 1.99/0.26 um, written to `cells/mcml_and2_x1/sizing.toml`, and the whole table is `reports/mcml_and2_x1_search.csv`. That table was made with one driver on each input of the DC bench and without ff_hot. Run again with two (`python -m best_tail.cell_search mcml_and2_x1 --workers 6` in the work tree of this landing, 357 s), the search takes an upper pair of 1.99/0.26 um, whose lower-level VSR fails at ss (0.974 after layout) where the drawn cell holds it, so the drawn sizes stay.

## Benches

| bench | deck | what it reads |
|---|---|---|
| DC | `benches/mcml_and2_x1_dc.sp` | every input vector, both outputs' levels, the lower and upper levels' OFF currents, and Av, NM and CMRR on A and B |
| transient | `benches/mcml_and2_x1_tran.sp` | FO4 delay of both edges of A and of B; the slower edge of the slower input counts |
| supply | `benches/mcml_and2_x1_supply.sp` | 64 vectors of A and B beside `sg13g2_nand2_1` on the same bench |

The decks are written by `python -m best_tail.trees deck|tran|supply mcml_and2_x1`, with the drawn cell's pair sizes as the defaults of the OFF-branch copies. Every input comes through two AND2 that pass it, four AND2 load the outputs, and mcml_bias is the extracted cell with its modelled IREF. `best_tail.trees derive` and `derive-tran` take the rows' figures from what the decks print, and signoff runs them after each deck.

## Results

The figures below come from `signoff run signoff/mcml.toml` in the work tree at this landing, on the extracted cell with the real mcml_bias. The cell passes drc, lvs, lef, original, abutment, pex, logic (at the nine corners), liberty, arcs and routed. Its specification rows, judged at the corners that the limits name, are these:

| row | worst | corner | limit |
|---|---|---|---|
| swing of Y | 0.2601 V (ss 0.2692 V, fs 0.2652 V) | sf | 0.27 to 0.33 V |
| swing of Y_N | 0.2489 V (ss 0.2596 V, fs 0.2536 V) | sf | 0.27 to 0.33 V |
| Av | 1.320 (A; ss 1.359, fs 1.346) | sf | 1.4 or more |
| NM | 0.1069 V (A; ss 0.1103 V, sf 0.1070 V, fs 0.1097 V) | ff_hot | 0.12 V or more |
| CMRR | 10.85 (A; ss 14.13, sf 13.20, fs 12.76) | ff_hot | 20 or more |
| VSR, lower level | 0.9518 (fs 0.9690, sf 0.9707) | ff_hot | 0.975 or more |
| VSR, upper level | pass (0.9800 at ff_hot) | | 0.975 or more |
| VSR, overall | 0.9328 | ff_hot | 0.95 or more |
| FO4 delay | 548.8 ps (B; A 416.3 ps) | tt | 72 ps |
| FO4 delay | 652.4 ps (B; A 513.9 ps) | ss | 113 ps |
| SSR | pass | tt, ss | 5 or less |
| supply ripple beside sg13g2_nand2_1 | -36.6 dB | ss | -20 dB or less |
| supply mean step | 9.83 % | ss | 2 % or less |

Every DC miss is at the hot corners, ss, sf and fs at 1.08 V and ff_hot for the rows judged there, and follows from the unit, which no pair can make up for. At ff_hot the fast devices leak most at 125 C and the tail current is the library's largest, so the lower pair's OFF device passes 4.8 % of the tail and the overall VSR misses there alone. The common-mode gain of Y_N on input A is the larger of the two outputs', and CMRR is taken over it (Y's alone gives 17.4 at fs). B, the lower input, is the slower one, since its pair drives the upper pair's source node before the output moves. The mean step has the buffer's cause: an edge's switching charge and its return fall in different 2 ns vectors. These rows stand in `signoff/pending` with their values, and `reports/supply_current.md` gives the cell beside the kit's NAND2 at tt, ss, ff and ff_hot.

The routed test block (`flow/block/`) places a three-stage AND2 chain with a fan-out of four after the buffer chain, two loads on each input, and sign-off's routed check passes its DRC and LVS.
