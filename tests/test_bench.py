import math
import subprocess

import pytest

from best_tail import bench
from best_tail.bench import BenchError, Corner, DeckError, read_session, run_corners, run_session

TT = Corner("tt", "tt", 1.2, 25)
SS = Corner("ss", "ss", 1.08, 125, "wcs", {"vrfn": 0.587})
LOW_THEN_HIGH = [{"r_top": "3k"}, {"r_top": "100"}]  # out = 0.3 V, then 1.09 V at 1.2 V
TNOM = 27
CROSSING_TOLERANCE = 0.005


def crossing_ns(amplitude):
    # RC = 1 ns, threshold 0.6 V
    return math.log(amplitude / (amplitude - 0.6))


# POINTS AND CORNERS

def test_points_change_with_alterparam(cases, tmp_path):
    points = [{"r_top": 1000, "r_bottom": 3000}, {"r_top": "3k", "r_bottom": "1k"}]
    session = run_session(cases / "bench_divider.sp", TT, points, [cases / "bench_resistor.spice"], ["out"], tmp_path)
    assert [figures["out"] for figures in session.figures] == pytest.approx([0.9, 0.3], abs=1e-9)
    assert session.seconds_per_point > 0


def test_corner_sets_supply_temperature_and_models(cases, tmp_path):
    points = [{"i_load": 10e-6, "r_load": "10k"}, {"i_load": "25u", "r_load": "10k"}]
    hot = run_session(cases / "bench_current.sp", SS, points, [], ["v_load"], tmp_path / "ss")
    cold = run_session(cases / "bench_current.sp", TT, points[:1], [], ["v_load"], tmp_path / "tt")

    # tc1 = 0.01 per kelvin from TNOM
    expected_hot = [current * 10e3 * (1 + 0.01 * (125 - TNOM)) for current in (10e-6, 25e-6)]
    assert [figures["v_load"] for figures in hot.figures] == pytest.approx(expected_hot, rel=1e-6)
    assert cold.figures[0]["v_load"] == pytest.approx(10e-6 * 10e3 * (1 + 0.01 * (25 - TNOM)), rel=1e-6)

    deck = (tmp_path / "ss" / "session.sp").read_text().splitlines()
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".temp 125", ".param vdd=1.08", ".param vrfn=0.587", "set num_threads=1"):
        assert line in deck
    assert deck.count("reset") == 2
    assert (tmp_path / "ss" / ".spiceinit").is_file()
    assert "best_tail session end" in (tmp_path / "ss" / "session.log").read_text()


def test_corners_run_side_by_side_one_process_each(cases, tmp_path, monkeypatch):
    calls = []
    real_run = subprocess.run

    def counted(command, **options):
        calls.append(options["cwd"])
        return real_run(command, **options)

    monkeypatch.setattr(bench.subprocess, "run", counted)
    points = [{"r_top": 1000, "r_bottom": 3000}, {"r_top": 3000, "r_bottom": 1000}, {"r_top": 1000, "r_bottom": 1000}]
    sessions = run_corners(cases / "bench_divider.sp", [TT, SS], points, [cases / "bench_resistor.spice"], ["out"], tmp_path, workers=2)

    assert sorted(str(folder) for folder in calls) == sorted(str(tmp_path / name) for name in ("tt", "ss"))
    assert [figures["out"] for figures in sessions["tt"].figures] == pytest.approx([0.9, 0.3, 0.6], abs=1e-9)
    assert [figures["out"] for figures in sessions["ss"].figures] == pytest.approx([0.81, 0.27, 0.54], abs=1e-9)
    assert sessions["ss"].folder == tmp_path / "ss"


# UNDEFINED FIGURES

def test_session_goes_on_past_an_undefined_figure(cases, tmp_path):
    points = [{"amplitude": 1.2}, {"amplitude": 0.5}, {"amplitude": 1.1}]
    session = run_session(cases / "bench_crossing.sp", TT, points, [], ["t_cross_ns"], tmp_path)
    first, undefined, last = session.figures
    assert first["t_cross_ns"] == pytest.approx(crossing_ns(1.2), rel=CROSSING_TOLERANCE)
    assert undefined == {"t_cross_ns": None, "t_cross_ns_defined": 0}
    assert last["t_cross_ns"] == pytest.approx(crossing_ns(1.1), rel=CROSSING_TOLERANCE)


def test_first_point_undefined_second_defined(cases, tmp_path):
    session = run_session(cases / "bench_crossing.sp", TT, [{"amplitude": 0.5}, {"amplitude": 1.2}], [], ["t_cross_ns"], tmp_path)
    assert session.figures[0]["t_cross_ns"] is None
    assert session.figures[1]["t_cross_ns"] == pytest.approx(crossing_ns(1.2), rel=CROSSING_TOLERANCE)


# FAILURES

@pytest.mark.parametrize("deck, points, reason, point, line", [
    ("bench_garbled.sp", LOW_THEN_HIGH, "garbled figure line", 1, "out = oops"),
    ("bench_missing.sp", LOW_THEN_HIGH, "no out and no out_defined", 1, "best_tail point 1 end"),
    ("bench_truncated.sp", LOW_THEN_HIGH, "truncated output", 1, "ngspice"),
    ("bench_exit.sp", LOW_THEN_HIGH, "ngspice exited with 3", 1, "ngspice"),
    ("bench_nokit_model.sp", LOW_THEN_HIGH, "missing model", None, "nokit_nmos"),
    ("bench_nokit_subckt.sp", LOW_THEN_HIGH, "missing subcircuit", None, "nokit_nmos"),
    ("bench_divider.sp", [{"r_top": "1k", "r_spare": "1k"}], "ngspice error", 0, "r_spare"),
])
def test_failure_names_corner_point_and_line(cases, tmp_path, deck, points, reason, point, line):
    with pytest.raises(BenchError) as caught:
        run_session(cases / deck, TT, points, [cases / "bench_resistor.spice"], ["out"], tmp_path)
    error = caught.value
    assert (error.corner, error.point) == ("tt", point)
    assert reason in error.reason
    assert line in error.line
    assert error.line in str(error) and str(error).startswith("tt, ")


def session_text(*lines):
    return "\n".join(["best_tail point 0 start", *lines, "best_tail point 0 end", "best_tail session end"])


@pytest.mark.parametrize("line", ["out =", "out = nan", "out = -nan", "out = inf", "out = 1e999", "out = 0.3 V", "out_defined = 2"])
def test_garbled_figure_line_fails(line):
    with pytest.raises(BenchError, match="garbled") as caught:
        read_session(session_text(line), "tt", 1, ["out"])
    assert (caught.value.point, caught.value.line) == (0, line)


@pytest.mark.parametrize("lines, reason", [
    (["out = 0.3", "out_defined = 0"], "although out_defined = 0"),
    (["out = 0.3", "out = 0.4"], "printed twice"),
    (["out_defined = 1"], "no out"),
    (["Error: no such vector out"], "ngspice error"),
])
def test_inconsistent_point_fails(lines, reason):
    with pytest.raises(BenchError, match=reason):
        read_session(session_text(*lines), "tt", 1, ["out"])


def test_other_lines_are_not_figures():
    text = session_text("vrfn = oops", "output = 7", "out = 3.000000e-01", "outer = nan")
    assert read_session(text, "tt", 1, ["out"]) == [{"out": 0.3}]


@pytest.mark.parametrize("text, count", [
    ("best_tail point 0 start\nout = 0.3\n", 1),
    ("best_tail point 0 start\nout = 0.3\nbest_tail point 0 end\n", 1),
    ("best_tail point 0 start\nout = 0.3\nbest_tail point 0 end\nbest_tail session end\n", 2),
])
def test_truncated_output_fails(text, count):
    with pytest.raises(BenchError, match="truncated") as caught:
        read_session(text, "tt", count, ["out"])
    assert caught.value.point == 0


# DECKS AND ARGUMENTS

@pytest.mark.parametrize("deck, line, reason", [
    ("bench_own_vdd.sp", 3, ".param vdd is set by corner tt"),
    ("bench_own_corner.sp", 3, "its own model corner"),
    ("bench_no_end.sp", 0, "no .end line"),
])
def test_deck_faults_name_file_and_line(cases, tmp_path, deck, line, reason):
    with pytest.raises(DeckError) as caught:
        run_session(cases / deck, TT, [{"r_top": 1000}], [], ["out"], tmp_path)
    assert (caught.value.path.name, caught.value.line) == (deck, line)
    assert reason in caught.value.reason


@pytest.mark.parametrize("deck", ["bench_empty.sp", "bench_blank_title.sp"])
def test_deck_without_a_title_fails(cases, deck):
    # bench_blank_title.sp is bench_divider.sp with its title line left blank
    with pytest.raises(DeckError) as caught:
        bench.read_deck(cases / deck)
    assert (caught.value.path.name, caught.value.line) == (deck, 1)
    assert caught.value.reason == "the first line must be the title"


def test_include_beside_the_deck_is_made_absolute_and_others_are_kept(cases):
    # bench_elsewhere.spice is beside no deck, so the kit's sourcepath is left to find it
    deck = bench.read_deck(cases / "bench_includes.sp")
    includes = [line for line in deck.netlist if line.startswith(".include")]
    assert includes == [f'.include "{(cases / "bench_resistor.spice").resolve()}"', ".include bench_elsewhere.spice"]


def test_points_must_set_the_same_names(cases, tmp_path):
    with pytest.raises(ValueError, match="point 1 sets"):
        run_session(cases / "bench_divider.sp", TT, [{"r_top": 1000}, {"r_bottom": 1000}], [], ["out"], tmp_path)


@pytest.mark.parametrize("table", [
    {"name": "tt", "process": "nokit", "vdd": 1.2, "temp": 25},
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "res": "nokit"},
    {"name": "tt", "process": "tt", "vdd": "high", "temp": 25},
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "supply": 1.2},
])
def test_corner_faults(table):
    with pytest.raises(ValueError):
        Corner.from_table(table)


# CORNERS OF A LIMITS FILE

def test_limits_corners_keep_their_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\nres = "wcs"\n\n'
                    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    assert [corner.name for corner in bench.read_corners(path)] == ["ss", "tt"]


@pytest.mark.parametrize("text, reason", [
    (None, "cannot read"),
    ('[[corner]\nname = "tt"\n', "garbled"),
    ('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\n', "garbled corner"),
    ('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 25\n', "garbled corner"),
    ('kind = "cells"\n', "no [[corner]] entries"),
])
def test_bad_limits_corners_fail(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=reason.replace("[", r"\[").replace("]", r"\]")):
        bench.read_corners(path)
