import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from best_tail import lef_cuts, sticks
from best_tail.rules import read_layers

# lefcase.stick puts the gate pin A on a pad that reaches into the VRFN rail's band (1.11 to 1.41 um),
# where a bare "port make" once took the rail's label for the pin's


def pin_block(text, name):
    found = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.S | re.M)
    assert found, f"no PIN {name} in the LEF"
    return found[1]


def test_a_pin_over_a_rail_label_keeps_its_own_direction(root, cases, tmp_path):
    cell = tmp_path / "cells" / "lefcase"
    cell.mkdir(parents=True)
    for name in ("lefcase.stick", "sizing.toml"):
        shutil.copy(cases / "lef_pin_over_rail" / name, cell / name)
    shutil.copy(root / "cells" / "unit.toml", tmp_path / "cells" / "unit.toml")
    gds, _ = sticks.build(tmp_path, "lefcase", tmp_path / "gds")

    assert shutil.which("magic"), "magic is not on the PATH"
    lef = tmp_path / "lefcase.lef"
    environment = dict(os.environ, PDK="ihp-sg13g2", CELL="lefcase", GDS=str(gds), LEF=str(lef), SIGNAL_PORTS="A:input X:output")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(root / "flow" / "lef" / "write_lef.tcl")],
                         cwd=root, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert run.returncode == 0 and lef.is_file(), run.stdout[-2000:]

    text = lef.read_text()
    bottom, top = (float(value) for value in re.search(r"RECT [\d.]+ ([\d.]+) [\d.]+ ([\d.]+) ;", pin_block(text, "A")).groups())
    assert bottom < 1.41 and top > 1.11
    assert "DIRECTION INPUT ;" in pin_block(text, "A") and "USE SIGNAL ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "X")
    rail = pin_block(text, "VRFN")
    assert "USE ANALOG ;" in rail and "LAYER Metal3 ;" in rail


# CUTS UNDER OBS

CUT_CASES = Path(__file__).resolve().parent / "cases" / "lef_cuts"


def cut_gds(tmp_path, boxes, cell="cutcase", layer="Via1"):
    """A GDS of one cell with the given boxes, in um, on a kit layer; written by the test."""
    import klayout.db as db

    number, datatype = read_layers()(layer)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    target = layout.layer(number, datatype)
    for box in boxes:
        top.shapes(target).insert(db.DBox(*box))
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


def test_cuts_join_the_existing_obs_on_their_own_layer(tmp_path):
    gds = cut_gds(tmp_path, [(0.11, 2.605, 0.30, 2.795)])
    text = lef_cuts.with_cuts((CUT_CASES / "with_obs.lef").read_text(), "cutcase", lef_cuts.cut_boxes(gds, "cutcase", read_layers()))
    obs = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M)[1]
    assert "LAYER Metal1 ;" in obs and "LAYER Via1 ;\n        RECT 0.110 2.605 0.300 2.795 ;" in obs
    assert text.count("  OBS") == 1 and text.rstrip().endswith("END LIBRARY")


def test_a_macro_without_obs_gets_one(tmp_path):
    gds = cut_gds(tmp_path, [(0.11, 2.605, 0.30, 2.795), (0.66, 2.605, 0.85, 2.795)])
    text = lef_cuts.with_cuts((CUT_CASES / "without_obs.lef").read_text(), "cutcase", lef_cuts.cut_boxes(gds, "cutcase", read_layers()))
    obs = re.search(r"^  OBS\n(.*?)^  END\n^END cutcase$", text, re.S | re.M)[1]
    assert obs.count("RECT") == 2 and "RECT 0.660 2.605 0.850 2.795 ;" in obs


def test_a_cell_without_cuts_keeps_its_lef(tmp_path):
    gds = cut_gds(tmp_path, [(0.1, 2.555, 0.31, 2.845)], layer="Metal1")
    original = (CUT_CASES / "without_obs.lef").read_text()
    assert lef_cuts.with_cuts(original, "cutcase", lef_cuts.cut_boxes(gds, "cutcase", read_layers())) == original


def test_a_cut_that_is_no_rectangle_fails(tmp_path):
    gds = cut_gds(tmp_path, [(0.11, 2.605, 0.30, 2.795), (0.20, 2.7, 0.39, 2.89)])
    with pytest.raises(lef_cuts.LefCutError, match="not a rectangle"):
        lef_cuts.cut_boxes(gds, "cutcase", read_layers())


def test_a_missing_gds_or_cell_fails(tmp_path):
    with pytest.raises(lef_cuts.LefCutError, match="does not exist"):
        lef_cuts.cut_boxes(tmp_path / "none.gds", "cutcase", read_layers())
    gds = cut_gds(tmp_path, [(0.11, 2.605, 0.30, 2.795)], cell="other")
    with pytest.raises(lef_cuts.LefCutError, match="holds no cell cutcase"):
        lef_cuts.cut_boxes(gds, "cutcase", read_layers())


@pytest.mark.parametrize("case, message", [("unclosed.lef", "no MACRO cutcase"), ("named_cut.lef", "already names a cut layer")])
def test_a_lef_that_cannot_take_the_cuts_fails(case, message):
    with pytest.raises(lef_cuts.LefCutError, match=message):
        lef_cuts.with_cuts((CUT_CASES / case).read_text(), "cutcase", {"Via1": [(0.11, 2.605, 0.30, 2.795)]})


def test_every_committed_cell_lef_names_each_via1_of_its_layout(root):
    # the committed LEF holds under OBS each Via1 of the cell's GDS, as the router must see them
    for lef in sorted((root / "lef").glob("mcml_*.lef")):
        cell = lef.stem
        gds = root / "build" / "gds" / f"{cell}.gds"
        if cell == "mcml_site":
            continue
        assert gds.is_file(), f"{gds} is missing; run make gds"
        cuts = lef_cuts.cut_boxes(gds, cell, read_layers())
        text = lef.read_text()
        for box in cuts.get("Via1", []):
            assert "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box) in text, f"{cell}: Via1 at {box} is not in its LEF"
