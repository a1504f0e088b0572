"""Add a cell's via cuts to the OBS of its LEF.

Magic's `lef write` gives each pin and obstruction its metal only. A cell of this library joins
some pins' Metal1 pads to a Metal2 bar with its own Via1, and a router that does not know of that
cut may drop its own Via1 on the pad beside it, which leaves two overlapping cuts (V1.a, V1.b and
M2.c1 in the routed block). Each cut of the layout is written under OBS on its own cut layer, so
that the router keeps the kit's cut spacing from it.
"""

import argparse
import re
import sys
from pathlib import Path

from best_tail.rules import RuleError, read_layers

# The kit's cut layers that a router places, by their LEF names, which are also the layer names of
# the kit's KLayout table
CUT_LAYERS = ("Via1", "Via2", "Via3", "Via4")


class LefCutError(Exception):
    pass


def cut_boxes(gds, cell, layers):
    """{cut layer: sorted boxes (x0, y0, x1, y1) in um} of the cell and everything under it."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise LefCutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefCutError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefCutError(f"{path} holds no cell {cell}")
    found = {}
    for name in CUT_LAYERS:
        number, datatype = layers(name)
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        boxes = []
        for polygon in region.each():
            if not polygon.is_box():
                raise LefCutError(f"{cell}: a {name} shape at {polygon.bbox().to_dtype(layout.dbu)} is not a rectangle")
            box = polygon.bbox().to_dtype(layout.dbu)
            boxes.append((box.left, box.bottom, box.right, box.top))
        if boxes:
            found[name] = sorted(boxes)
    return found


def with_cuts(text, cell, cuts):
    """The LEF text with the cuts under the macro's OBS, which is made if the macro has none."""
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", text, re.S | re.M)
    if macro is None:
        raise LefCutError(f"the LEF holds no MACRO {cell} closed by END {cell}")
    body = macro[1]
    if re.search(r"^\s+LAYER (Via\d) ;", body, re.M):
        raise LefCutError(f"the LEF of {cell} already names a cut layer")
    lines = []
    for name in CUT_LAYERS:
        if name in cuts:
            lines.append(f"      LAYER {name} ;")
            lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in cuts[name]]
    if not lines:
        return text
    added = "\n".join(lines) + "\n"
    obs = list(re.finditer(r"^  OBS\n(.*?)^  END\n", body, re.S | re.M))
    if len(obs) > 1:
        raise LefCutError(f"the LEF of {cell} has {len(obs)} OBS blocks")
    if obs:
        block = obs[0]
        body = body[:block.end(1)] + added + body[block.end(1):]
    else:
        body = body + "  OBS\n" + added + "  END\n"
    return text[:macro.start(1)] + body + text[macro.end(1):]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.lef_cuts")
    parser.add_argument("lef")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        layers = read_layers()
        lef = Path(args.lef)
        if not lef.is_file():
            raise LefCutError(f"{lef} does not exist")
        cuts = cut_boxes(args.gds, args.cell, layers)
        lef.write_text(with_cuts(lef.read_text(), args.cell, cuts))
    except (LefCutError, RuleError) as error:
        print(f"lef_cuts: {error}", file=sys.stderr)
        return 1
    count = sum(len(boxes) for boxes in cuts.values())
    print(f"lef_cuts: {count} cuts of {args.cell} under OBS in {args.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
