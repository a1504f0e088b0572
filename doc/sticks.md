# Stick diagrams

Every cell is drawn from a text stick diagram, `cells/CELL/CELL.stick`, by the compiler `best_tail/sticks.py`, which reads, checks and draws it through `best_tail/stick_file.py`, `best_tail/stick_check.py` and `best_tail/stick_draw.py`. The diagram fixes the order of diffusion contacts and gates in each device row and says how nets are tied. Device widths and lengths come from `cells/unit.toml` and `cells/CELL/sizing.toml`, so one diagram draws every point of the sizing search. All spacings are derived from the kit's rule table (`sg13g2_tech_default.json`, under its own keys such as `Cnt_f` and `M1_b`), and no rule value is typed into the compiler. Layer numbers come from the kit's KLayout layer table (`sg13g2.lyp`), because the stream map (`sg13g2.map`) names only the metal layers.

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
| `device NAME rppd SIZE plus=NET minus=NET` | one straight segment of an rppd poly resistor, plus head at the top |
| `row NAME rppd BOTTOM TOP` | a resistor row, and the band in um that holds each segment's body and heads |
| `cols ROW TOKEN ...` | the row's columns from left to right |
| `bar ROW NET [tie=COLUMN]` | a poly bar joining the row's gates on NET, on the pads side |
| `strap m1\|m2\|m3 NET ROW.COL ROW.COL [y=UM]` | a wire in one column between two rows, or at height y between two columns |
| `tap NET ROW.COL` | the element taken to its rail: Metal1 to VDD or VSS, a Metal2 riser to the Metal3 rail of VRFN or VRFP |
| `pin NET ROW.COL` | a Metal1 pin on that element |

A column token is a net name (a diffusion contact on that net), a device name (one finger of its gate, or in a resistor row one segment), `tie` (the via stack of a bar) or `.` (nothing in this row). Every row has the same number of columns, and one column index is one x position in every row. The compiler places each column at the least pitch that every row allows, never left of the column before it, then moves pinned columns to the next site centre.

A Metal2 or Metal3 strap between two columns runs at height y and ends in a via stack on each element. Where an element's own Metal1 does not reach y, a Metal1 run in its column takes it there, so the rows the run crosses in that column must hold `.` or the same net. A Metal3 strap's Metal2 landing is drawn to the least Metal2 area. Its spacing to the Metal3 bias rails is left to the kit's DRC, like every other spacing. A tie column can end a strap, as the net of its bar. A tap on VDD or VSS runs Metal1 straight to the rail, through the rows in its column. A tap on VRFN or VRFP puts Via1 at the end of the element's Metal1 nearer the rail and a Metal2 riser to Via2 on the rail. Two PMOS strips whose pSD would leave a gap under pSD_b get the gap filled.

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

The tail and loads take the unit's W times the cell's `drive`. The pair takes its own W from `sizing.toml`. A device's W is shared equally by its gate columns. When one finger would be wider than its row band, the whole pattern of columns is repeated, mirrored on every second copy so that the end columns are shared, until every finger fits. Each device then has that many times more fingers (`ng`). A net that folding splits into pieces is refused, so a cell that must fold needs bars and straps that survive the mirror. Every strap is repeated in each copy, and one whose ends both lie in a shared column is drawn once. A bar is checked again after folding, because a mirrored copy can put another net's gates between its own, and the poly would join the two nets.

A cell can fold with a tie column only when the tie column is its last, holding `tie` or `.` in every row. The compiler sets that column aside, folds the rest so that the copies share what is then the last real column, and puts the tie column back once at the right edge. Each bar keeps its single tie and runs across every copy to reach it. A tie in any other column is refused, because it would land inside the row.

## Resistors

A resistor is the kit's rppd, p+ doped GatPoly with its silicide blocked (260 ohm/sq at typ). Each segment is one straight vertical device with its own line in the schematic, and a long resistor is several segments joined head to head by Metal1 straps. Ten segments of W = 0.5 um and L = 3.0 um give 60 squares, 15.6 kohm of body at typ.

A segment is drawn with the layers that the kit's LVS deck and Magic both take for an rppd:

| item | layer | extent |
|---|---|---|
| body | PolyRes | W by L, centred in the row band |
| heads | GatPoly | W wide, 0.43 um past each end of the body (Rppd_c + Cnt_a + Cnt_d) |
| silicide block | SalBlock | the length of the body, Sal_c past its sides |
| implant | pSD | Rppd_b around body and heads |
| extraction block | EXTBlock | the outline of pSD |
| head contacts | Cont | one row in each head, exactly Rppd_c from SalBlock |
| head metal | Metal1 | over the contacts, stretched toward the body to reach M1_d |

Both extractors measure W along the head edge and L along the SalBlock, so the sizes in the sizing files are the schematic's w and l. The drive factor widens transistors only, and resistor sizes are taken as written. Magic finds rppd only under EXTBlock, which the compiler draws itself. Segments in neighbouring columns of a row form a strip, which shares one SalBlock, pSD and EXTBlock and must have a single L.

Every body lies in the substrate, so its bulk is VSS. Over each strip the NWell starts at 4.65 um instead of 3.24 um and only encloses the VDD tap (NW_e). The notch stays inside the cell, so the edge at 3.24 um still meets the neighbours.

A resistor row band must lie within 0.67 to 4.66 um and be at least L + 0.86 um tall. The lower limit keeps EXTBlock EXTB_c from the pSD of the VSS tap, and the upper limit keeps the top head's Metal1 M1_b from the VDD rail, so a segment is at most 3.13 um long.

A resistor row has its columns to itself, and every other row holds `.` in them. Segments in a strip are placed at the larger of W + Gat_b and the head Metal1 spacing (0.68 um at W = 0.5 um), and separate strips keep Sal_b between their SalBlocks. Beside a segment, the nearest element of every other row keeps the kit's spacings to SalBlock, pSD, EXTBlock, the notch and the head Metal1 (Sal_d, pSD_d, EXTB_c, pSD_b, NW_c, M1_b). At a cell edge a segment leaves room for a neighbour's pSD (EXTB_c) and keeps NW_a of NWell beside its notch.

A strap or pin that ends on a resistor column ends on the head that carries its net. A strap between two heads on the same side of a strip may leave out y, and then runs at the height of their Metal1. A strap from a head may also reach a column of another row when it gives y, which is how a segment meets a transistor. A minus head on VSS and a plus head on VDD run to their rails without a line.

Four segments in series from A to B, with an NMOS on B:

```
device MN nmos pair gate=G
device R4 rppd seg plus=n3 minus=B
device R3 rppd seg plus=n3 minus=n2
device R2 rppd seg plus=n1 minus=n2
device R1 rppd seg plus=n1 minus=A

row low nmos 0.48 1.5 pads=above
row res rppd 0.67 4.66

cols low VSS MN B .  .  .  .
cols res .   .  . R4 R3 R2 R1

strap m1 B  low.2 res.3 y=0.885
strap m1 n3 res.3 res.4
strap m1 n2 res.4 res.5
strap m1 n1 res.5 res.6

pin G low.1
pin A res.6
pin B res.3
```

In the cell table of `best_tail/netlist.py` a segment is `(name, "rppd", size, plus, minus, bulk)`, and both generators write it as `XR1 n1 A VSS rppd w=0.5u l=3u m=1`. The table's heads must match the stick and the bulk must be VSS. Note that `signoff` merges series resistors before it compares them and does not compare their bulk, so its LVS passes a schematic that moves length from one segment to the next or puts a body on another net. The generator's own check of each segment's heads, W, L and bulk covers that.

## Errors

A stick file is checked before anything is drawn, and an error names the file, the line and the reason:

```
cells/mcml_buf_x1/mcml_buf_x1.stick:14: strap Y ends on pair.2, which is Y_N
```

The checks cover unknown keywords and names, numbers that don't parse, rows with different numbers of columns, a gate without a contact on each side, two contacts with no gate between, a device in the wrong kind of row or in two rows, a bar that crosses another net's gate or a resistor, before or after folding, a bias bar without a tie, straps and pins on the wrong net or head, a size missing from the sizing files, and a net left in more than one piece, where each resistor head counts as its own node. For resistors they also cover a segment in more than one column or sharing its column with another row, both heads on one net, a segment under Rppd_a or Rppd_e, a strip with mixed lengths, a band outside its limits or too short for body and heads, a cell that would have to fold, and a strap whose Metal1 would reach the segment's other head or pass a head of another net. A failed build leaves no layout in `build/gds/`, and removes one left there from an earlier build.

The checks are about nets and structure. Spacing is left to the kit's DRC, which `signoff` runs on every cell.
