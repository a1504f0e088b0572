import os
import re
import shutil
import subprocess

from best_tail import sticks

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
