import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from best_tail import rails
from best_tail.bench import Corner, run_session
from best_tail.netlist import REFERENCE_SEGMENTS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rails"
LEF = ROOT / "lef"
EXTRACTED = ROOT / "build" / "extracted"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
LIMIT_MA = 0.44  # 1 mA/um of Metal1 over the 0.44 um followpin
M1_OHM_PER_SQUARE = 0.135
BUFFER_UM = 5.28
LARGEST = re.compile(r"^largest: (\S+) mA at corner (\S+), rail (VDD|VSS) y=(\S+) um, x=(\S+) um")


def check(definition, currents, capsys, limits="limits_tt.toml", tech=TECH_LEF):
    code = rails.main([
        "check", "--def", str(CASES / definition), "--currents", str(CASES / currents),
        "--lef-dir", str(LEF), "--tech-lef", str(tech), "--limits", str(CASES / limits),
    ])
    out, err = capsys.readouterr()
    largest = [LARGEST.match(line) for line in out.splitlines() if LARGEST.match(line)]
    return code, largest[0] if largest else None, out, err


def spacing(currents, capsys, lef=LEF):
    code = rails.main([
        "spacing", "--currents", str(CASES / currents), "--lef-dir", str(lef),
        "--tech-lef", str(TECH_LEF), "--limits", str(CASES / "limits_tt.toml"),
    ])
    out, err = capsys.readouterr()
    return code, out, err


# DIVIDER

def test_cluster_next_to_a_strap_sends_most_of_it_there():
    # DR-18: 0.8 mA of two rows over the first quarter of a 40 um segment
    (_, _, near), (_, far, _) = rails.strap_currents([0.0, 40.0], [(0.0, 10.0, 0.8)])
    assert near == pytest.approx(0.70)
    assert far == pytest.approx(0.10)


def test_load_past_the_outer_strap_goes_all_to_it():
    result = rails.strap_currents([10.0, 40.0], [(0.0, 5.0, 0.3), (45.0, 50.0, 0.2)])
    assert result == [(10.0, pytest.approx(0.3), 0.0), (40.0, 0.0, pytest.approx(0.2))]


def test_uniform_segment_just_inside_the_density(capsys):
    # seven buffers a row over the whole segment, two rows: 14 I, half to each strap
    code, largest, _, _ = check("uniform.def", "uniform_inside.toml", capsys)
    assert code == 0
    assert float(largest.group(1)) == pytest.approx(7 * 0.0628, abs=1e-4)


def test_uniform_segment_just_past_the_density(capsys):
    code, largest, _, err = check("uniform.def", "uniform_past.toml", capsys)
    assert code == 1
    assert float(largest.group(1)) == pytest.approx(7 * 0.0630, abs=1e-4)
    assert "rail VDD y=5.04 um" in err and "corner tt" in err and "exceeds 0.4400 mA" in err


def cluster_hand(current):
    # one buffer a row against the strap at 4.80 um, segment 36.96 um
    return 2 * current * (1 - BUFFER_UM / 2 / 36.96)


def test_cluster_just_inside_the_density(capsys):
    code, largest, _, _ = check("cluster.def", "cluster_inside.toml", capsys)
    assert code == 0
    assert float(largest.group(1)) == pytest.approx(cluster_hand(0.2365), abs=1e-4)
    assert float(largest.group(5)) == pytest.approx(4.80)


def test_cluster_just_past_the_density(capsys):
    code, largest, _, err = check("cluster.def", "cluster_past.toml", capsys)
    assert code == 1
    assert float(largest.group(1)) == pytest.approx(cluster_hand(0.2375), abs=1e-4)
    assert "x=4.80 um" in err


# WORST OF CORNERS AND RAILS

@pytest.mark.parametrize("currents, corner", [("corners_worst_first.toml", "tt"), ("corners_worst_last.toml", "ss")])
def test_worst_corner_is_picked_in_either_order(currents, corner, capsys):
    code, largest, _, _ = check("uniform.def", currents, capsys, "limits_two.toml")
    assert code == 0
    assert largest.group(2) == corner
    assert float(largest.group(1)) == pytest.approx(7 * 0.0600, abs=1e-4)


def two_rails():
    clustered = rails.Rail("VDD", 5.04, 0.0, 40.0, 0.44, [0.0, 40.0], [(0.0, 10.0, "mcml_buf_x1")])
    centred = rails.Rail("VSS", 0.0, 0.0, 40.0, 0.44, [0.0, 40.0], [(10.0, 30.0, "mcml_buf_x1")])
    return clustered, centred


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_rail_is_picked_in_either_order(order):
    rail_list = [two_rails()[index] for index in order]
    worst = rails.worst_rail(rail_list, {"mcml_buf_x1": 0.8}, 1.0, "tt")
    assert worst.rail.net == "VDD"
    assert worst.current == pytest.approx(0.70)


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("definition, message", [
    ("nothere.def", "cannot read"),
    ("garbled_component.def", "garbled_component.def:16: garbled COMPONENTS line, '5O40'"),
    ("truncated.def", "has no END SPECIALNETS"),
    ("no_straps.def", "special net VDD has no Metal4 straps"),
    ("rail_without_strap.def", "rail VSS y=10.08 um is crossed by no Metal4 strap"),
    ("no_via.def", "crosses rail VDD y=5.04 um with no via stack from Metal1 to Metal4"),
    ("unknown_master.def", "master mcml_buf_x9 has no LEF"),
    ("wrong_orientation.def", "component u_row1 is N in row ROW_1, which is FS"),
    # each of the four parts of the UNITS line wrong on its own
    ("units_extra.def", "units_extra.def:5: garbled UNITS line"),
    ("units_nanometers.def", "units_nanometers.def:5: garbled UNITS line"),
    ("units_word.def", "units_word.def:5: garbled UNITS line"),
    ("units_zero.def", "units_zero.def:5: garbled UNITS line"),
    # a via named by its rule alone: + VIARULE and + CUTSIZE are no layers
    ("via_no_layers.def", "via_no_layers.def:10: via via1_2_1200_440_1_3_410_410 names no layers"),
])
def test_bad_def_fails(definition, message, capsys):
    code, largest, _, err = check(definition, "uniform_inside.toml", capsys)
    assert code == 1
    assert largest is None
    assert message in err


@pytest.mark.parametrize("currents, limits, message", [
    ("nothere.toml", "limits_tt.toml", "cannot read"),
    ("uniform_inside.toml", "limits_two.toml", "corners ss are missing"),
    ("corners_worst_first.toml", "limits_tt.toml", "corners ss are not corners of the limits"),
    ("currents_garbled.toml", "limits_tt.toml", "'0.06 mA' is not a current in mA"),
    ("currents_broken_table.toml", "limits_tt.toml", "garbled"),
    ("currents_wrong_unit.toml", "limits_tt.toml", "unit is 'uA'"),
    ("currents_no_buffer.toml", "limits_tt.toml", "no current for master mcml_buf_x1"),
    ("currents_negative.toml", "limits_tt.toml", "corner tt, mcml_buf_x1: -0.0628 is not a current in mA"),
])
def test_bad_currents_fail(currents, limits, message, capsys):
    code, largest, _, err = check("uniform.def", currents, capsys, limits)
    assert code == 1
    assert largest is None
    assert message in err


def test_via_given_by_its_shapes_names_their_layers(capsys):
    # the Metal1-Metal2 via by + RECT and the Metal2-Metal3 via by + POLYGON, the rest as uniform.def
    vias = rails.read_def(CASES / "via_shapes.def").vias
    assert vias["via1_2_1200_440_1_3_410_410"] == {"Metal1", "Via1", "Metal2"}
    assert vias["via2_3_1200_440_1_3_410_410"] == {"Metal2", "Via2", "Metal3"}
    assert vias["via3_4_1200_440_1_3_410_410"] == {"Metal3", "Via3", "Metal4"}
    code, largest, _, _ = check("via_shapes.def", "uniform_inside.toml", capsys)
    assert code == 0
    assert float(largest.group(1)) == pytest.approx(7 * 0.0628, abs=1e-4)


def test_cell_that_draws_no_current_is_read(capsys):
    # zero is a current; only a negative one is refused
    assert rails.read_currents(CASES / "currents_zero.toml", rails.read_corners(CASES / "limits_tt.toml")) == {
        "tt": {"mcml_bias": 0.0, "mcml_buf_x1": 0.0628}}
    code, largest, _, _ = check("uniform.def", "currents_zero.toml", capsys)
    assert code == 0
    assert float(largest.group(1)) == pytest.approx(7 * 0.0628, abs=1e-4)


@pytest.mark.parametrize("tech, message", [
    (CASES / "nothere.lef", "cannot read"),
    (CASES / "tech_no_density.lef", "layer Metal1 has no DCCURRENTDENSITY"),
    (CASES / "tech_density_table.lef", "is not one average value"),
])
def test_bad_technology_lef_fails(tech, message, capsys):
    code, largest, _, err = check("uniform.def", "uniform_inside.toml", capsys, tech=tech)
    assert code == 1
    assert largest is None
    assert message in err


def test_kit_density_is_read_from_the_technology_lef():
    assert rails.read_technology(TECH_LEF).density == 1.0


# SECOND SIMULATION

def ladder_deck(straps, loads, start, stop, step):
    # Nodes every step; a strap node feeds the rail through a 0 V source on each side so that each
    # side's current is read, and each load is split into pieces of two steps drawn at their middles
    count = round((stop - start) / step)
    strap_nodes = {round((x - start) / step): index for index, x in enumerate(straps)}
    ohm = M1_OHM_PER_SQUARE * step / 0.44
    lines = ["Metal1 rail between Metal4 straps, as a ladder of its own resistance"]
    for node in range(count):
        left = f"r{node}" if node in strap_nodes else f"n{node}"
        right = f"l{node + 1}" if node + 1 in strap_nodes else f"n{node + 1}"
        lines.append(f"rrail{node} {left} {right} {ohm:.9g}")
    for node, index in strap_nodes.items():
        lines += [f"vstrap{index} s{index} 0 0", f"vleft{index} l{node} s{index} 0", f"vright{index} r{node} s{index} 0"]
    source = 0
    for x0, x1, current in loads:
        pieces = round((x1 - x0) / (2 * step))
        for piece in range(pieces):
            node = round((x0 - start) / step) + 2 * piece + 1
            lines.append(f"iload{source} n{node} 0 {current / pieces * 1e-3:.12g}")
            source += 1
    names = [f"{side}{index}" for index in range(len(straps)) for side in ("left", "right")]
    lines += [".control", "op"]
    # The loads draw current out of the rail, so it flows from each strap into the rail
    lines += [f"let {name} = -1e3*i(v{name})" for name in names]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def test_divider_matches_a_ladder_in_ngspice(tmp_path):
    straps = [0.0, 40.0, 76.0]
    loads = [(0.0, 10.0, 0.8), (40.0, 76.0, 0.36), (76.0, 90.0, 0.2)]
    text, names = ladder_deck(straps, loads, 0.0, 90.0, 0.25)
    (tmp_path / "ladder.sp").write_text(text)
    run = subprocess.run(
        ["ngspice", "-b", "ladder.sp"], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    simulated = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(left\d|right\d) = (\S+)$", line.strip())
        if match:
            simulated[match.group(1)] = float(match.group(2))
    assert sorted(simulated) == sorted(names)

    rail = rails.Rail("VDD", 5.04, 0.0, 90.0, 0.44, straps, [(x0, x1, f"cell{index}") for index, (x0, x1, _) in enumerate(loads)])
    for index, (_, left, right) in enumerate(rails.strap_currents(straps, [(x0, x1, current) for x0, x1, current in loads])):
        assert left == pytest.approx(simulated[f"left{index}"], rel=0.01, abs=1e-6)
        assert right == pytest.approx(simulated[f"right{index}"], rel=0.01, abs=1e-6)
    peak, x = rails.rail_peak(rail, {f"cell{index}": current for index, (_, _, current) in enumerate(loads)})
    assert peak == pytest.approx(simulated["right0"], rel=0.01)
    assert x == 0.0


# ROUTED BLOCK
# The block of make block, read from build/, so that the case is the routed DEF of this commit

BUILT = ROOT / "build" / "block"


@pytest.fixture(scope="module")
def routed():
    for name in ("mcml_block.def", "rail_currents.toml", "straps.txt"):
        assert (BUILT / name).is_file(), f"build/block/{name} is missing; run make block first"
    return BUILT


def test_routed_block_passes_with_the_pitch_the_flow_used(routed, capsys):
    pitch = re.search(r"^strap_pitch_um = (\S+)$", (routed / "straps.txt").read_text(), re.M).group(1)
    code = rails.main([
        "check", "--def", str(routed / "mcml_block.def"), "--currents", str(routed / "rail_currents.toml"),
        "--lef-dir", str(LEF), "--tech-lef", str(TECH_LEF), "--limits", str(ROOT / "signoff" / "mcml.limits.toml"),
    ])
    out, _ = capsys.readouterr()
    assert code == 0
    assert f"strap pitch in the DEF: VDD {float(pitch):.2f} um, VSS {float(pitch):.2f} um" in out
    largest = [LARGEST.match(line) for line in out.splitlines() if LARGEST.match(line)]
    assert 0 < float(largest[0].group(1)) < LIMIT_MA


def test_routed_bias_cell_lands_on_both_its_rails(routed):
    # the component line is read here with a plain pattern, apart from rails.read_def
    text = (routed / "mcml_block.def").read_text()
    found = re.search(r"- u_bias mcml_bias \+ (?:PLACED|FIXED|FIRM) \( (\d+) (\d+) \) (\w+)", text)
    x, y, orientation = int(found.group(1)) / 1000, int(found.group(2)) / 1000, found.group(3)
    assert orientation == "FS"
    width = float(re.search(r"^\s*SIZE ([0-9.]+) BY", (LEF / "mcml_bias.lef").read_text(), re.M).group(1))
    library = rails.read_library(LEF)
    rail_list = rails.build_rails(rails.read_def(routed / "mcml_block.def"), library, rails.read_technology(TECH_LEF))
    by_name = {rail.name: rail for rail in rail_list}
    # flipped about its rails: VDD below the bias cell and VSS above it
    for name in (f"VDD y={y:.2f}", f"VSS y={y + 5.04:.2f}"):
        assert (pytest.approx(x), pytest.approx(x + width), "mcml_bias") in by_name[name].loads


# SPACING

@pytest.mark.parametrize("currents, pitch", [
    ("spacing_bound.toml", "49.92"),  # 5 uA/um a row: 88 um, the 50 um bound, 104 sites
    ("spacing_dense.toml", "21.6"),  # 20 uA/um a row: 22 um, 45 sites
    ("spacing_bias_densest.toml", "21.6"),  # the bias at 20 uA/um, the buffer well under it
    ("spacing_whole_sites.toml", "7.2"),  # the bias at exactly 15 sites
])
def test_spacing_hand_cases(currents, pitch, capsys):
    code, out, _ = spacing(currents, capsys)
    assert code == 0
    assert out == f"strap_pitch_um = {pitch}\n"


@pytest.mark.parametrize("pitch, expected", [(50.5, 49.92), (49.9, 49.44)])
def test_spacing_either_side_of_the_bound(pitch, expected):
    assert rails.strap_pitch(LIMIT_MA / pitch, LIMIT_MA, 0.48) == pytest.approx(expected)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_densest_corner_is_picked_in_either_order(order):
    library = rails.read_library(LEF)
    values = {"tt": 0.0264, "ss": 0.0528}
    currents = {corner: {"mcml_buf_x1": values[corner], "mcml_bias": 0.1} for corner in order}
    per_um, cell, corner = rails.densest(currents, library)
    assert (cell, corner) == ("mcml_buf_x1", "ss")
    assert per_um == pytest.approx(0.01)


def test_spacing_fails_without_the_site(tmp_path, capsys):
    for name in ("mcml_bias.lef", "mcml_buf_x1.lef"):
        shutil.copy(LEF / name, tmp_path / name)
    code, out, err = spacing("spacing_bound.toml", capsys, lef=tmp_path)
    assert code == 1
    assert out == ""
    assert "site McmlSite is not in the LEF folder" in err


def test_spacing_fails_on_a_garbled_currents_file(capsys):
    code, out, err = spacing("currents_garbled.toml", capsys)
    assert code == 1
    assert out == ""
    assert "'0.06 mA' is not a current in mA" in err


# MEASURED CURRENTS

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rails")
    out = folder / "currents.toml"
    code = rails.main([
        "currents", "--netlists", str(EXTRACTED), "--limits", str(ROOT / "signoff" / "mcml.limits.toml"),
        "--workers", "3", "--folder", str(folder / "sessions"), "--out", str(out),
    ])
    assert code == 0
    with open(out, "rb") as handle:
        return tomllib.load(handle)


def test_currents_cover_every_corner(measured):
    corners = rails.read_corners(ROOT / "signoff" / "mcml.limits.toml")
    assert measured["unit"] == "mA"
    assert list(measured["corner"]) == [corner.name for corner in corners]
    for cells in measured["corner"].values():
        assert sorted(cells) == ["mcml_and2_x1", "mcml_bias", "mcml_buf_x1", "mcml_xor2_x1"]
        assert cells["mcml_bias"] > cells["mcml_buf_x1"] > 0
        # Every gate cell copies one unit of tail current
        assert cells["mcml_and2_x1"] == pytest.approx(cells["mcml_buf_x1"], rel=0.02)
        assert cells["mcml_xor2_x1"] == pytest.approx(cells["mcml_buf_x1"], rel=0.02)


def segment():
    with open(ROOT / "cells" / "mcml_bias" / "sizing.toml", "rb") as handle:
        table = tomllib.load(handle)["segment"]
    return table["w_um"], table["l_um"]


def test_deck_string_follows_the_committed_segment():
    width, length = segment()
    text = (ROOT / "benches" / "rail_current.sp").read_text()
    assert f".param w_segment={width:g}u l_segment={length:g}u" in text
    assert len(re.findall(r"^xref\d+ .* rppd w=\{w_segment\} l=\{l_segment\}$", text, re.M)) == REFERENCE_SEGMENTS


def test_buffer_current_is_the_reference_current(measured, tmp_path):
    # The buffer copies IREF = vref / R_string 1:1 into its tail; R_string comes from an op of the
    # string alone at tt, and a hand figure of each segment is a second look: 260 ohm/sq over the body,
    # W drawn 6 nm wider by the kit's model, and two head contacts of 35 ohm um over W
    with open(ROOT / "signoff" / "mcml.limits.toml", "rb") as handle:
        table = next(entry for entry in tomllib.load(handle)["corner"] if entry["name"] == "tt")
    corner = Corner.from_table(table)
    width, length = segment()
    deck = ["rppd string of the IREF fixture alone", f".param w_segment={width:g}u l_segment={length:g}u", "vref_fix ref0 0 {vref}"]
    deck += [f"xref{index} ref{index - 1} {'ref' + str(index) if index < REFERENCE_SEGMENTS else '0'} 0 rppd w={{w_segment}} l={{l_segment}}"
             for index in range(1, REFERENCE_SEGMENTS + 1)]
    deck += [".control", "op", "let r_string = -v(ref0)/i(vref_fix)", "print r_string", ".endc", ".end", ""]
    (tmp_path / "string.sp").write_text("\n".join(deck))
    r_string = run_session(tmp_path / "string.sp", corner, [{}], [], ["r_string"], tmp_path / "run").figures[0]["r_string"]
    assert r_string == pytest.approx(REFERENCE_SEGMENTS * (260 * length / (width + 0.006) + 2 * 35 / width), rel=0.03)

    reference_ma = corner.params["vref"] / r_string * 1e3
    assert measured["corner"]["tt"]["mcml_buf_x1"] == pytest.approx(reference_ma, rel=0.05)


def test_currents_fail_without_netlists(tmp_path, capsys):
    code = rails.main(["currents", "--netlists", str(tmp_path), "--limits", str(CASES / "limits_tt.toml"), "--folder", str(tmp_path / "run"), "--out", str(tmp_path / "out.toml")])
    assert code == 1
    assert "missing netlists" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_currents_fail_when_the_sensors_disagree(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rails, "DECK", CASES / "sensors_disagree.sp")
    code = rails.main(["currents", "--netlists", str(EXTRACTED), "--limits", str(CASES / "limits_tt.toml"), "--folder", str(tmp_path / "run"), "--out", str(tmp_path / "out.toml")])
    assert code == 1
    assert "mcml_buf_x1 draws 0.0114 mA at VDD but returns 0.01 mA at VSS" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


# GARBLED RECT COORDINATES

@pytest.mark.parametrize("folder, line", [
    ("rect_word", "RECT 0.000 4.820 O.480 5.260 ;"),  # four coordinates, one of them not a number
    ("rect_three", "RECT 0.000 4.820 0.480 ;"),  # three coordinates, each a number
])
def test_garbled_rect_in_a_lef_fails(folder, line):
    with pytest.raises(rails.RailError, match=rf"mcml_fill_1.lef:18: garbled line '{re.escape(line)}'"):
        rails.read_library(CASES / folder)
