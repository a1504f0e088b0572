import os
from pathlib import Path

# Callers take every step's names from here
from best_tail.stick_check import Geometry, apply_sizes, load, parse
from best_tail.stick_draw import Drawing, column_positions, draw
from best_tail.stick_file import (
    BIAS_RAILS, DEVICE_KINDS, GRID_UM, HEIGHT_UM, NAME, POINT, RAIL_HALF_UM, RESISTOR_KINDS, SITE_UM, SUPPLY,
    SUPPLY_HEADS, TAP_HALF_UM, WELL_BOTTOM_UM, Device, Row, Stick, StickError, Strap, read_stick,
)


# BUILD

def build(root, cell, out_dir):
    """Writes build/gds/CELL.gds whole or not at all."""
    out_dir = Path(out_dir)
    final = out_dir / f"{cell}.gds"
    partial = out_dir / f".{cell}.partial.gds"
    # A stale layout must not outlive a stick file that no longer compiles
    if final.exists():
        final.unlink()
    stick = load(root, cell)
    drawing, sites = draw(stick)
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        drawing.write(cell, partial)
        os.replace(partial, final)
    finally:
        if partial.exists():
            partial.unlink()
    return final, sites


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Compile stick diagrams to GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            path, sites = build(args.root, cell, args.out)
        except StickError as error:
            print(f"stick error: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: {sites} sites, {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
