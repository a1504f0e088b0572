# Stick diagrams

Every cell is drawn from a text stick diagram, `cells/CELL/CELL.stick`, by the compiler in `best_tail/sticks.py`. The diagram fixes the order of diffusion contacts and gates in each device row and says how nets are tied. Device widths and lengths come from `cells/unit.toml` and `cells/CELL/sizing.toml`, so one diagram draws every point of the sizing search. All spacings are derived from the kit's rule table (`sg13g2_tech_default.json`, under its own keys such as `Cnt_f` and `M1_b`), and no rule value is typed into the compiler. Layer numbers come from the kit's KLayout layer table (`sg13g2.lyp`), because the stream map (`sg13g2.map`) names only the metal layers.

```
make gds                                         # every cell into build/gds/
build/venv/bin/python -m best_tail.sticks mcml_buf_x1 --out build/gds
```

## Template

Every cell sits on the same 5.04 um template, a whole number of 0.48 um `McmlSite` sites wide, with its origin at the lower left of the prBoundary.

| item | layer | place |
|---|---|---|
| VSS rail | Metal1, 0.44 um | centred on y = 0, with ptap (Activ, pSD, Cont) under it |
| VDD rail | Metal1, 0.44 um | centred on y = 5.04 um, with ntap (Activ, Cont) under it |
| VRFN rail | Metal3, 0.30 um | centred on y = 1.26 um |
| VRFP rail | Metal3, 0.30 um | centred on y = 3.78 um |
| NWell | NWell | from y = 3.24 um up across the VDD rail, 0.24 um past both side edges |
| signal pins | Metal1 | on site centres (x = 0.24 um + n x 0.48 um) |

Signal pins sit on site centres, which are the Metal2 tracks once a block sets its Metal2 tracks at a 0.48 um pitch with a 0.24 um offset from the row origin. The kit's technology LEF gives an offset of 0, which would put the tracks on cell edges, so a block flow must make its own tracks.

All four rails and both taps run the full width of the cell and join their neighbours by abutment. The NWell edge at y = 3.24 um is the same in every cell, so abutted and flipped rows never leave a notch in the well. N+ diffusion is Activ outside pSD, as in the kit's own cells, so the ntap needs no implant layer of its own.

## Format

A stick file is a list of lines. `#` starts a comment.

| line | meaning |
|---|---|
| `cell NAME [sites N]` | the cell, and at least N sites of width |
| `device NAME nmos\|pmos SIZE gate=NET` | a transistor; SIZE is a table (`tail`, `load`, `pair`) of the sizing files |
| `row NAME nmos\|pmos BOTTOM TOP pads=above\|below` | a device row, its largest Activ band in um, and the side that carries gate contacts |
| `cols ROW TOKEN ...` | the row's columns from left to right |
| `bar ROW NET [tie=COLUMN]` | a poly bar joining the row's gates on NET, on the pads side |
| `strap m1\|m2 NET ROW.COL ROW.COL [y=UM]` | a wire in one column between two rows, or along a row at height y |
| `pin NET ROW.COL` | a Metal1 pin on that element |

A column token is a net name (a diffusion contact on that net), a device name (one finger of its gate), `tie` (the via stack of a bar) or `.` (nothing in this row). Every row has the same number of columns, and one column index is one x position in every row. The compiler places each column at the least pitch that every row allows, then moves pinned columns to the next site centre.

The compiler also draws what needs no line. Contacts on VSS and VDD run to their rails. A gate that is not on a bar gets its own contact pad on the pads side, with its Metal1 running back over the gate so that the channel between rows stays free. A bar on VRFN or VRFP needs a tie column, where a contact, Via1, a Metal2 riser and Via2 take the bar to its Metal3 rail. A bar without a tie gets its contact at the gate that carries the net's pin, or else at its first gate.

## Example

Two NMOS devices sharing a drain, with their gates as pins, in a 1 um band:

```
cell example

device MA nmos pair gate=A
device MB nmos pair gate=B

row low nmos 0.48 1.5 pads=above

cols low VSS MA X MB VSS

pin A low.1
pin B low.3
```

## Sizes and folding

The tail and loads take the unit's W times the cell's `drive`. The pair takes its own W from `sizing.toml`. A device's W is shared equally by its gate columns. When one finger would be wider than its row band, the whole pattern of columns is repeated, mirrored on every second copy so that the end columns are shared, until every finger fits. Each device then has that many times more fingers (`ng`). A net that folding splits into pieces is refused, so a cell that must fold needs bars and straps that survive the mirror. A cell with a tie column cannot fold, because the tie would land inside the row.

## Errors

A stick file is checked before anything is drawn, and an error names the file, the line and the reason:

```
cells/mcml_buf_x1/mcml_buf_x1.stick:14: strap Y ends on pair.2, which is Y_N
```

The checks cover unknown keywords and names, numbers that don't parse, rows with different numbers of columns, a gate without a contact on each side, two contacts with no gate between, a device in the wrong kind of row or in two rows, a bar that crosses another net's gate, a bias bar without a tie, straps and pins on the wrong net, a size missing from the sizing files, and a net left in more than one piece. A failed build leaves no layout in `build/gds/`, and removes one left there from an earlier build.

The checks are about nets and structure. Spacing is left to the kit's DRC, which `signoff` runs on every cell.
