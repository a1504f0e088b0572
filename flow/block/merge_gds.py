"""Merge the cell GDS into the routed DEF of the block, and draw a picture of it."""

import argparse
import pathlib
import sys

import klayout.db as db


def fail(message):
    print(f"merge_gds: {message}", file=sys.stderr)
    sys.exit(1)


def merge(def_path, lef_paths, gds_paths, layer_map, top):
    for path in [def_path, layer_map, *lef_paths, *gds_paths]:
        if not pathlib.Path(path).is_file():
            fail(f"cannot read {path}")

    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(pathlib.Path(layer_map).resolve())
    config.lef_files = [str(pathlib.Path(path).resolve()) for path in lef_paths]
    config.macro_layout_files = [str(pathlib.Path(path).resolve()) for path in gds_paths]
    config.read_lef_with_def = False

    # Cells always come from their GDS; LEF geometry is only an abstract
    config.macro_resolution_mode = 2
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)

    cell = layout.cell(top)
    if cell is None:
        fail(f"{def_path} holds no cell {top}")

    # A macro that no GDS holds is left as an empty LEF shell, which must not pass quietly
    macros = set()
    for path in lef_paths:
        for line in pathlib.Path(path).read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0] == "MACRO":
                macros.add(words[1])
    drawn = set()
    for path in gds_paths:
        source = db.Layout()
        source.read(str(path))
        drawn |= {source.cell(index).name for index in range(source.cells())}
    placed = {layout.cell(index).name for index in cell.called_cells()}
    missing = sorted(name for name in placed & macros if name not in drawn)
    if missing:
        fail(f"no GDS for {', '.join(missing)}")
    return layout, cell


def picture(layout, cell, layer_properties, path, width):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    handle = view.show_layout(layout, False)
    view.active_cellview().cell = cell
    if layer_properties:
        view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(path), width, height)
    del handle


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--png")
    parser.add_argument("--layer-properties")
    parser.add_argument("--png-width", type=int, default=1600)
    arguments = parser.parse_args()

    layout, cell = merge(arguments.def_path, arguments.lef, arguments.gds, arguments.map, arguments.top)
    layout.write(arguments.out)
    print(f"wrote {arguments.out}")

    if arguments.png:
        picture(layout, cell, arguments.layer_properties, arguments.png, arguments.png_width)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
