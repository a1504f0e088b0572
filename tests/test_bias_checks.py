import importlib.util
import os
import shutil
import subprocess
import tomllib

import pytest

from best_tail.bench import read_corners
from best_tail.netlist import REFERENCE_SEGMENTS
from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("mcml_bias_bench", ROOT / "benches" / "mcml_bias_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SCHEMATIC = ROOT / "cells" / "mcml_bias" / "mcml_bias.spice"
MARGIN_TOLERANCE_DEG = 5  # a factor of 2 or a margin read from the wrong side of 180 is far outside
COPY_TOLERANCE = 0.02  # the copy without its cascode carried 1.05 to 1.18 of IREF at ff and ff_hot
REP_TEST_LOAD = "0.1p"  # brings the margin down to where a step overshoots


def corner(name):
    return next(entry for entry in read_corners(ROOT / "signoff" / "mcml.limits.toml") if entry.name == name)


def header(folder, name):
    path = folder / "header.sp"
    path.write_text("\n".join(corner(name).header()) + "\n")
    return path


# LOOP GAIN AGAINST A STEP

@pytest.fixture(scope="module")
def kicked(tmp_path_factory):
    # The committed schematic with a test load on the replica node, which takes the margin to about
    # 48 degrees at tt; the bench's own deck then runs with the small step at the break added
    folder = tmp_path_factory.mktemp("kick")
    deck = bench.write_deck(folder, header(folder, "tt"), SCHEMATIC.read_text(), corner("tt").params["vref"], bench.unit_current(), kick=True)
    text = deck.read_text()
    assert "* ONE BUFFER ON THE RAILS" in text
    deck.write_text(text.replace("* ONE BUFFER ON THE RAILS", f"crep_test rep 0 {REP_TEST_LOAD}\n* ONE BUFFER ON THE RAILS"))
    values = bench.run(folder, deck)
    result = bench.figures(values, {load: bench.read_loop(folder, load) for load in bench.RAIL_LOADS})
    return result, bench.kick_overshoot(folder)


def test_phase_margin_agrees_with_the_overshoot_of_a_step(kicked):
    result, overshoot = kicked
    margin = result["phase_margin_deg_one"]
    assert 30 < margin < 65, "the test load no longer puts the loop where a step overshoots"
    assert bench.margin_from_overshoot(overshoot) == pytest.approx(margin, abs=MARGIN_TOLERANCE_DEG)


# SWING COPY AGAINST IREF

COPY_DECK = """swing copy of mcml_bias against IREF, one buffer on the rails
.include {header}
.include {bias}
.include {load}
vdd vdd 0 {{vdd}}
{reference}
fref vdd iref vref_fixture -1
xbias iref vdd 0 vrfn vrfp mcml_bias_sensed
xload vdd vdd load_y load_y_n vdd 0 vrfn vrfp mcml_buf_x1
.control
op
let copy_ratio = i(v.xbias.vcopy)/(2*i(vref_fixture))
print copy_ratio
.endc
.end
"""


def sensed_schematic():
    """The schematic with a sensing source in the drains of the two unit tail copies that feed Rsw."""
    lines = SCHEMATIC.read_text().splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0] == ".SUBCKT":
            words[1] = "mcml_bias_sensed"
            line = " ".join(words)
        elif words and words[0] in ("XMST1", "XMST2"):
            assert words[1] == "stail"
            words[1] = "stail_sensed"
            line = " ".join(words)
            if words[0] == "XMST1":
                out.append("vcopy stail_sensed stail 0")
        out.append(line)
    assert any(line.startswith("vcopy") for line in out)
    return "\n".join(out) + "\n"


# At 11.3 uA VRFN is 0.68 to 0.72 V at the slow and cold corners, so the cascode's gate stack
# (VRFN plus the cascode's VGS) meets VDD less the PMOS mirror's drop, the stack carries less than Iu
# and the copy's drain sits under the diode's; listed in signoff/pending (plan:test:bias_copy_slow_cold)
HEADROOM = pytest.mark.xfail(strict=True, reason="the cascode's gate stack has no headroom at 11.3 uA")


@pytest.mark.parametrize("name", [
    "tt", "ff", "ff_hot", "fs",
    pytest.param("ss", marks=HEADROOM),
    pytest.param("ss_cold", marks=HEADROOM),
    pytest.param("sf", marks=HEADROOM),
    pytest.param("sf_cold", marks=HEADROOM),
    pytest.param("fs_cold", marks=HEADROOM),
])
def test_swing_copy_carries_iref(tmp_path, name):
    with open(ROOT / "cells" / "mcml_bias" / "sizing.toml", "rb") as handle:
        segment = tomllib.load(handle)["segment"]
    (tmp_path / "bias.spice").write_text(sensed_schematic())
    reference = [f"vref_fixture ref_0 0 {corner(name).params['vref']}"]
    for index in range(REFERENCE_SEGMENTS):
        bottom = "0" if index == REFERENCE_SEGMENTS - 1 else f"ref_{index + 1}"
        reference.append(f"xref{index + 1} ref_{index} {bottom} 0 rppd w={segment['w_um']}u l={segment['l_um']}u")
    deck = tmp_path / "copy.sp"
    deck.write_text(COPY_DECK.format(header=header(tmp_path, name), bias="bias.spice", load=ROOT / "cells" / "mcml_buf_x1" / "mcml_buf_x1.spice",
                                     reference="\n".join(reference)))
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
                         capture_output=True, text=True)
    found = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("copy_ratio")]
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    assert float(found[0]) == pytest.approx(1.0, abs=COPY_TOLERANCE)
