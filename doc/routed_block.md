# Routed block

The test block in `flow/block/` places the row cells in OpenROAD and routes them as a block would: one mcml_bias, a chain of three mcml_buf_x1 and a fan-out of four more, then a chain of three mcml_and2_x1 with a fan-out of four (two loads on each input) and a chain of three mcml_xor2_x1 with a fan-out of four (two loads on each input), with every empty site filled by mcml_fill cells. It proves that the cells route with their bias rails intact, and `signoff run` judges its DRC and LVS in the routed check.

![Routed block](mcml_block.png)

## Floorplan

| item | value |
|---|---|
| core | 300 sites by 4 rows, 144.00 x 20.16 um, rows flipped in turn; mcml_bias is 224 sites wide |
| die | core plus 4.80 um at the sides and 5.04 um at the top and bottom |
| mcml_bias | fixed by the script (`place_inst`) in the middle of row 1 |
| signal pins | `place_pins` on Metal2 and Metal3 at the die edge |
| signal routing | Metal2 to Metal5 |
| tracks | horizontal on the template's 0.42 um grid, vertical through the middle of each site, where the cells put their pins |

The netlist `flow/block/mcml_block.v` names only signal ports. VDD, VSS, VRFN and VRFP join by `add_global_connection`, which runs again after the fill step so that the fill cells' pins join the nets too.

## Rails

VDD and VSS are Metal1 followpins from `pdngen` with Metal4 straps, 1.2 um wide, joined to the rails by via stacks. The strap pitch is derived before the flow runs. `python -m best_tail.rails currents` runs `benches/rail_current.sp` on the extracted mcml_bias, mcml_buf_x1, mcml_and2_x1 and mcml_xor2_x1 at the nine 1.2 V corners, with each cell on supply sensors of its own. `python -m best_tail.rails spacing` then takes the densest cell over the corners, counts it on both rows of a rail, and gives the largest pitch at which the rail beside a strap stays within the kit's 1 mA/um. That pitch is capped at 50 um and rounded down to whole sites. The flow writes the pitch it used to `build/block/straps.txt`.

VRFN and VRFP are special nets, so the detailed router leaves them alone. They join along each row through the Metal3 rails of the cells and the fill, and across the rows through Metal4 straps of 0.30 um, one pair in each strap pitch. A Via3_XX joins a strap to its own rail in every row. A flipped row carries VRFN on track 9 and VRFP on track 3, so the via of each strap moves between the two tracks from row to row.

The fill step is what keeps the bias nets whole. Without it a gap cuts a row's Metal3 rail, and the cells between two gaps that no strap crosses lose their bias. The fault `block_no_fill` in `signoff/mcml.toml` drops the fill step from a copy of `flow/block/block.tcl`. The block then routes without error, but block LVS splits VRFN and VRFP.

## Cuts in the LEF

mcml_xor2_x1 joins the Metal1 pads of its A and A_N gates to a Metal2 bar through Via1 of its own. Magic's `lef write` gives the pins and the obstructions their metal only, so the router saw a Metal1 pad with no cut on it and dropped its own Via1 there, 30 to 180 nm from the cell's. The merged cuts broke V1.a, V1.b and M2.c1 at nine places in the first routed block with the XOR2 chain. `best_tail/lef_cuts.py` now writes every Via1 to Via4 cut of a cell's GDS under the OBS of its LEF, on the cut layer, after Magic has written it; the router keeps the kit's cut spacing from them, and the routed check passed 9 of 9 items on the rebuilt block. `tests/test_lef.py` holds the step to its cases and every committed LEF to the Via1 cuts of its cell.

## Rail current

`python -m best_tail.rails check` reads the routed DEF and places each cell's measured current over its width, on its VDD rail and its VSS rail. Rows flip about their rails, so an inner rail carries the cells of both rows. For each rail it solves the current divider between the straps that cross it, with the cells past the outer strap fed from that strap alone, and it fails the block when the current anywhere on a rail exceeds density times width. `make block` runs it after routing.

| figure | value |
|---|---|
| densest cell, per row | mcml_buf_x1 at ff_hot, 2.46 uA/um |
| strap pitch used | 49.92 um (104 sites, the 50 um cap) |
| largest rail current | 0.065 mA at ff_hot, VSS rail at y = 15.12 um, against 0.44 mA |
| rail past the outer strap | 37.44 um (VDD) and 31.68 um (VSS) |

The figures are from `make block` in the work tree of the commit that took the cascode off MCT in mcml_bias. The strap pattern alternates VDD and VSS, so one net's outer strap sits three quarters of a pitch from the core edge. That end of the rail carries up to 1.5 times the current that the spacing rule assumes between straps. The rule has a margin of 3.6 at the 50 um cap, and the check measures the real ends in any case.

## Repeatability

No step of the flow draws random numbers. `place_pins` runs without `-random`, and global placement, detailed placement and routing are deterministic. `tests/test_block.py` routes the block again with one thread and requires the same DEF as the build's run on every core.

## Checks

| check | what fails it |
|---|---|
| `signoff run`, routed | a cell that is not as drawn now, any DRC violation of the kit's deck in the merged GDS, any LVS mismatch, including a second VRFN or VRFP net |
| `best_tail/rails.py check` | a rail current past 0.44 mA, a DEF without straps, a rail that no strap crosses, a strap without its via stack |
| `flow/block/run.sh` | a router violation left in `route_drc.rpt`, a strap pitch over 50 um |
| `flow/block/merge_gds.py` | a placed cell whose GDS is missing |
