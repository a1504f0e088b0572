# best-tail

best-tail is a library of MOS current-mode logic (MCML) cells for IHP SG13G2. Every cell steers a constant tail current between two PMOS loads, so its supply current barely moves when the logic switches. The cells are meant for random-bit and PUF primitives that sit beside sensitive analog blocks.

Each cell is drawn from a text stick diagram by our own compiler (`best_tail/sticks.py`), its schematic is written with Hdl21, and its LEF is written by Magic from the layout. The constraint benches under benches/ print every figure of the specification, and `best_tail/bench.py` runs them one ngspice session per corner for `best_tail/constraints.py`, which judges them. The sizing loop (`best_tail/search.py`, `best_tail/loop.py`) chose the unit branch on mcml_buf_x1 through layout and extraction, judging each unit on the DC benches of the four two-level trees (`best_tail/trees.py`) beside the buffer; the note "Sizing loop" under doc/ gives the chosen point, the rows that bind each tree and the run that made them.

## Cells

| cell | function | signal ports | state |
|---|---|---|---|
| mcml_bias | replica bias, drives VRFN and VRFP | IREF | drawn, judged by its bench (see the note "mcml_bias, the replica bias cell") |
| mcml_buf_x1 | Y = A, Y_N = !A | A A_N Y Y_N | drawn, sized by the loop, judged on the real bias |
| mcml_and2_x1 | Y = A & B, Y_N = !(A & B), balanced tree | A A_N B B_N Y Y_N | drawn, sized by the cell search, judged on the real bias (see the note "mcml_and2_x1") |
| mcml_xor2_x1 | Y = A ^ B, Y_N = !(A ^ B) | A A_N B B_N Y Y_N | drawn, sized by the cell search, judged on the real bias, Liberty at tt, ss and ff (see the note "mcml_xor2_x1") |
| mcml_fill_1, mcml_fill_2, mcml_fill_4 | rails, wells and taps only | none | drawn, placed by the block's fill step |

IREF is specified as a reference voltage across an rppd resistor of the swing resistor's size: 0.302 V across forty-eight segments of 0.5/0.82 um in series, the unit current of 11.3 uA at tt.

Every cell also has VDD, VSS and the bias rails VRFN and VRFP, which join by abutment. The test block in `flow/block/` places and routes the cells in OpenROAD with the fill step and Metal4 straps, and sign-off judges its DRC and LVS (see the note "Routed block"). What the plan holds and is not built yet is listed in `signoff/pending`.

## Use

On a fresh machine, from the repository's root:

```
make        # builds every cell from source into build/ and refreshes the committed views
make test   # the loop's smoke run, pytest, then signoff run signoff/mcml.toml
make size CELL=mcml_buf_x1   # the full sizing study at 1.2 V and 0.7 V; writes cells/ and reports/
```

`.ci/run` installs what these need and calls `make test`.

## Requirements

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic, Netgen, ngspice and OpenROAD on the PATH, and `$FLOW_HOME` pointing at OpenROAD-flow-scripts, whose `platforms/ihp-sg13g2` gives the technology LEF and the GDS layer map of the block.
- Python 3.11 or 3.12 with `venv`. `make` takes the newest of `python3.12` and `python3.11` that runs, or `python3` where neither does, and prints which one it took; `make PYTHON=...` chooses another. It creates `build/venv` for the project and `build/venv-hdl21` for Hdl21 with ihp-hdl21, from `pyproject.toml` and `requirements-hdl21.txt`.
- Hdl21 7.0 needs Python 3.12 or older. Where it does not install, the schematics are written with jinja2 from the same cell table, and the build prints which generator wrote them. Both write the same text, and a test holds the jinja2 output to the committed schematics.
- `signoff`, the sign-off command. The project needs it and does not ship it. It judges what `make` has built: DRC and LVS in the kit's decks, LEF, abutment, originality, logic, Liberty, arcs, the routed block and the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| best_tail/ | rule table, stick compiler, two-row arrays, schematic generator, session runner, constraint checker, tree benches, sizing loop, Pareto filter, characteriser, supply windows, rail-current check |
| cells/ | `unit.toml`, and for each cell its stick diagram, sizing and schematic |
| lef/, lib/, verilog/ | committed views; the Liberty files and the Verilog delays come from `best_tail/characterise.py` on the extracted cells with the real mcml_bias |
| flow/lef/ | Magic script that writes the LEF |
| flow/block/ | netlist, OpenROAD script and GDS merge of the routed test block |
| benches/ | constraint benches of mcml_buf_x1, the DC benches of the AND2, XOR2, MUX2 and latch trees (written by `python -m best_tail.trees deck`), the bias bench and its study at another unit, the kit cell's FO4 bench, the start-point decks, the loop's load, tail and segment decks |
| signoff/ | sign-off configuration, limits and the pending list |
| tests/ | pytest; `cases/` holds inputs we wrote, `faults/` the patches of deliberate test bugs |
| doc/ | design notes |
| reports/ | budget of the CI stages, tables of the sizing study |

Generated files are never committed, except the views named above, which are written by `make` from their generators.
