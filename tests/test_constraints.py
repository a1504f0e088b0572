import math
import subprocess
import sys
import tomllib

import pytest

from best_tail.constraints import (
    FAIL, NOT_RUN, ONE_LEVEL, PASS, ROW_BY_NAME, ConstraintError, check, derive, main, rows_at,
)

TAIL = 20e-6


@pytest.fixture
def passing(cases):
    with open(cases / "constraints_pass.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {corner: dict(table["figures"]) for corner in table["corners"]}


def failing_corners(verdict, name):
    return [judgement.corner for judgement in verdict.row(name).judgements if not judgement.passed]


def other_rows_pass(verdict, name):
    return all(result.status in (PASS, ONE_LEVEL) for result in verdict.rows if result.row.name != name)


def test_passing_point_passes_every_row(passing):
    verdict = check(passing)
    assert verdict.passed and not verdict.not_run
    assert verdict.row("vsr_2").status == ONE_LEVEL


# LIMITS

# (row, figure, corner, inside, past): the past value is planted at that corner alone
EDGES = [
    ("swing_y", "swing_y", "fs_cold", 0.2701, 0.2699),
    ("swing_y", "swing_y", "ff", 0.3299, 0.3301),
    ("swing_y_n", "swing_y_n", "sf_cold", 0.2701, 0.2699),
    ("swing_y_n", "swing_y_n", "ss_cold", 0.3299, 0.3301),
    ("av", "av", "sf", 1.4001, 1.3999),
    ("nm", "nm", "ss_cold", 0.1201, 0.1199),
    ("cmrr", "cmrr", "fs", 20.01, 19.99),
    ("ssr", "ssr", "ss", 4.99, 5.01),
    ("delay_tt", "delay_ps", "tt", 71.9, 72.1),
    ("delay_ss", "delay_ps", "ss", 112.9, 113.1),
    ("delay_tt_nt", "delay_ps", "tt_nt", 1999.0, 2001.0),
    ("delay_ss_nt", "delay_ps", "ss_nt", 1999.0, 2001.0),
    ("supply_ripple", "ripple_db", "ff_hot", -20.01, -19.99),
    ("supply_mean_step", "mean_step_pct", "ff", 1.99, 2.01),
]


@pytest.mark.parametrize("row, figure, corner, inside, past", EDGES)
def test_just_inside_and_just_past(passing, row, figure, corner, inside, past):
    passing[corner][figure] = inside
    assert check(passing).passed

    passing[corner][figure] = past
    verdict = check(passing)
    assert verdict.row(row).status == FAIL
    assert failing_corners(verdict, row) == [corner]
    assert (verdict.row(row).worst.corner, verdict.row(row).worst.value) == (corner, past)
    assert other_rows_pass(verdict, row)
    assert not verdict.passed


@pytest.mark.parametrize("ratio, passed", [(0.9751, True), (0.9749, False)])
def test_vsr_level_edge(passing, ratio, passed):
    passing["sf"]["i_on_1"] = ratio * TAIL
    passing["sf"]["i_off_1"] = TAIL - ratio * TAIL
    verdict = check(passing)
    assert verdict.row("vsr_1").passed is passed
    assert verdict.row("vsr_1").worst.corner == "sf"


@pytest.mark.parametrize("level_2, overall, level_2_passes, overall_passes", [
    (0.9597, 0.99 * 0.9597, False, True),
    (0.9595, 0.99 * 0.9595, False, False),
    (0.9760, 0.99 * 0.9760, True, True),
])
def test_vsr_overall_is_the_product_of_levels(passing, level_2, overall, level_2_passes, overall_passes):
    for figures in passing.values():
        figures.update(i_on_1=0.99 * TAIL, i_off_1=0.01 * TAIL, i_on_2=0.999 * TAIL, i_off_2=0.001 * TAIL, i_tail_2=TAIL)
    passing["fs_cold"]["i_on_2"] = level_2 * TAIL
    verdict = check(passing)
    assert verdict.row("vsr_2").passed is level_2_passes
    assert verdict.row("vsr").passed is overall_passes
    assert verdict.row("vsr").worst.value == pytest.approx(overall)
    assert verdict.row("vsr_1").status == PASS


def test_one_level_overall_ratio_is_the_level_ratio(passing):
    passing["ss"]["i_on_1"] = 0.98 * TAIL
    verdict = check(passing)
    ss_level = next(judgement for judgement in verdict.row("vsr_1").judgements if judgement.corner == "ss")
    ss_overall = next(judgement for judgement in verdict.row("vsr").judgements if judgement.corner == "ss")
    assert ss_level.value == ss_overall.value == pytest.approx(0.98)


# VSR READS THE ON BRANCH

@pytest.mark.parametrize("on, off, passed", [
    (19.6e-6, 0.4e-6, True),   # the OFF branch over the tail would read 0.02
    (18.8e-6, 0.2e-6, False),  # one minus the OFF branch would read 0.99
])
def test_vsr_uses_on_current_over_tail(passing, on, off, passed):
    passing["tt"].update(i_on_1=on, i_off_1=off, i_tail_1=TAIL)
    verdict = check(passing)
    assert verdict.row("vsr_1").passed is passed
    assert verdict.row("vsr").passed is passed
    assert derive(passing["tt"])["vsr_1"] == pytest.approx(on / TAIL)


def test_printed_vsr_is_replaced_by_the_currents(passing):
    passing["tt"].update(vsr_1=0.999, vsr=0.999, i_on_1=0.96 * TAIL)
    assert failing_corners(check(passing), "vsr_1") == ["tt"]


# TT AGAINST SS

@pytest.mark.parametrize("tt, ss, failing", [(6.0, 3.0, ["tt"]), (3.0, 6.0, ["ss"])])
def test_ssr_tt_and_ss_fail_apart(passing, tt, ss, failing):
    passing["tt"]["ssr"], passing["ss"]["ssr"] = tt, ss
    assert failing_corners(check(passing), "ssr") == failing


@pytest.mark.parametrize("tt, ss, delay_tt, delay_ss", [
    (80.0, 80.0, FAIL, PASS),   # 80 ps is over t_required at tt, inside it at ss
    (70.0, 120.0, PASS, FAIL),
])
def test_delay_is_held_to_each_corner_t_required(passing, tt, ss, delay_tt, delay_ss):
    passing["tt"]["delay_ps"], passing["ss"]["delay_ps"] = tt, ss
    verdict = check(passing)
    assert (verdict.row("delay_tt").status, verdict.row("delay_ss").status) == (delay_tt, delay_ss)


# WORST CORNER

@pytest.mark.parametrize("values, corner, value", [
    ({"tt": 0.290, "ss": 0.275}, "ss", 0.275),   # low side, ss nearer
    ({"tt": 0.275, "ss": 0.290}, "tt", 0.275),
    ({"tt": 0.325, "ss": 0.300}, "tt", 0.325),   # high side, tt nearer
    ({"tt": 0.300, "ss": 0.325}, "ss", 0.325),
    ({"tt": 0.280, "ss": 0.325}, "ss", 0.325),   # low side against high side
    ({"tt": 0.325, "ss": 0.280}, "tt", 0.325),
    ({"tt": 0.268, "ss": 0.334}, "ss", 0.334),   # both outside, ss further
    ({"tt": 0.334, "ss": 0.268}, "tt", 0.334),
])
def test_worst_swing_from_either_side(passing, values, corner, value):
    for name in values:
        passing[name]["swing_y"] = values[name]
    worst = check(passing).row("swing_y").worst
    assert (worst.corner, worst.value) == (corner, value)


@pytest.mark.parametrize("tt, ss, corner", [(1.45, 1.55, "tt"), (1.55, 1.45, "ss")])
def test_worst_av(passing, tt, ss, corner):
    passing["tt"]["av"], passing["ss"]["av"] = tt, ss
    assert check(passing).row("av").worst.corner == corner


def test_undefined_figure_is_worst_and_fails_with_its_reason(passing):
    passing["ff"]["nm"] = 0.05
    passing["sf"]["nm"] = None
    passing["sf"]["nm_defined"] = 0
    passing["ss"].pop("delay_ps")
    passing["ss"]["delay_ps_defined"] = 0
    verdict = check(passing)
    assert verdict.row("nm").worst.corner == "sf"
    assert failing_corners(verdict, "nm") == ["ff", "sf"]
    reasons = {judgement.corner: judgement.reason for judgement in verdict.row("nm").judgements}
    assert reasons["sf"] == "no unity-gain point"
    assert verdict.row("delay_ss").worst.reason == "edge never crosses"
    assert verdict.row("delay_tt").status == PASS


# CORNERS NOT RUN

def test_smoke_run_at_tt_and_ss(passing):
    verdict = check({corner: passing[corner] for corner in ("ss", "tt")})
    assert verdict.passed
    assert verdict.row("swing_y").not_run == ("ss_cold", "ff", "sf", "sf_cold", "fs", "fs_cold")
    assert verdict.row("supply_ripple").not_run == ("ff", "ff_hot")
    assert verdict.row("delay_tt_nt").status == NOT_RUN
    assert [judgement.corner for judgement in verdict.row("ssr").judgements] == ["tt", "ss"]


@pytest.mark.parametrize("figures, reason", [
    ({"tt_typo": {}}, "not a corner of the specification"),
    ({}, "no corner of the checked rows was run"),
])
def test_run_without_its_corners_fails(figures, reason):
    with pytest.raises(ConstraintError, match=reason):
        check(figures)


def test_rows_can_be_chosen(passing):
    verdict = check({"ss": passing["ss"]}, rows=["delay_ss"])
    assert [result.row.name for result in verdict.rows] == ["delay_ss"]
    with pytest.raises(ConstraintError, match="no row named delay_xx"):
        check(passing, rows=["delay_xx"])


# MISSING AND GARBLED FIGURES

@pytest.mark.parametrize("change, reason", [
    ({"cmrr": None}, "no cmrr and no cmrr_defined"),
    ({"i_tail_1": None}, "no i_tail_1"),
    ({"av": "1.5"}, "is not a finite number"),
    ({"av": math.nan}, "is not a finite number"),
    ({"ripple_db": -math.inf}, "is not a finite number"),
    ({"ssr": True}, "is not a finite number"),
    ({"nm_defined": 0}, "has a value although nm_defined = 0"),
    ({"nm_defined": 2}, "neither 0 nor 1"),
    ({"i_tail_1": 0.0}, "not a positive tail current"),
    ({"i_on_2": 19e-6}, "no i_tail_2"),
])
def test_missing_or_garbled_figure_fails(passing, change, reason):
    for name, value in change.items():
        if value is None:
            passing["ss"].pop(name)
        else:
            passing["ss"][name] = value
    with pytest.raises(ConstraintError, match=reason) as caught:
        check(passing)
    assert "at ss" in str(caught.value)


# DERIVE COMMAND

@pytest.mark.parametrize("log, expected", [
    ("constraints_one_level.out", ["vsr_1 = 9.800000e-01", "vsr = 9.800000e-01"]),
    ("constraints_two_level.out", ["vsr_1 = 9.900000e-01", "vsr_2 = 9.760000e-01", "vsr = 9.662400e-01"]),
])
def test_derive_prints_vsr(cases, capsys, log, expected):
    assert main(["derive", str(cases / log)]) == 0
    assert capsys.readouterr().out.splitlines() == expected


@pytest.mark.parametrize("log, reason", [
    ("constraints_no_tail.out", "no i_tail_1"),
    ("constraints_garbled.out", "constraints_garbled.out:5: garbled line 'i_on_1 = nan'"),
    ("constraints_two_points.out", "printed twice"),
    ("constraints_level_2_half.out", "no i_tail_2"),
    ("constraints_absent.out", "cannot read"),
])
def test_derive_fails_on_bad_log(cases, capsys, log, reason):
    assert main(["derive", str(cases / log)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


def test_derive_runs_as_a_module(cases, root):
    good = subprocess.run([sys.executable, "-m", "best_tail.constraints", "derive", str(cases / "constraints_one_level.out")], cwd=root, capture_output=True, text=True)
    bad = subprocess.run([sys.executable, "-m", "best_tail.constraints", "derive", str(cases / "constraints_no_tail.out")], cwd=root, capture_output=True, text=True)
    assert (good.returncode, good.stdout) == (0, "vsr_1 = 9.800000e-01\nvsr = 9.800000e-01\n")
    assert bad.returncode == 1 and "no i_tail_1" in bad.stderr


# CORNERS OF A ROW

def test_rows_at_drops_the_corners_a_row_does_not_name():
    swing, nm = rows_at(["swing_y", "nm"], ("tt", "ff_hot"))
    assert swing.corners == ("tt",)
    assert nm.corners == ("tt", "ff_hot")


def test_rows_at_keeps_the_near_threshold_corners():
    assert rows_at(["swing_y"], ("tt_nt", "ff_hot", "ss_nt"))[0].corners == ("tt_nt", "ss_nt")


def test_rows_at_refuses_an_unknown_row():
    with pytest.raises(KeyError):
        rows_at(["swing"], ("tt",))


# SIGN-OFF LIMITS

# vsr in the limits file is the level ratio of a one-level cell
SIGNOFF_NAMES = {"vsr": "vsr_1"}


def test_rows_agree_with_signoff_limits(root):
    with open(root / "signoff" / "mcml.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    every = [corner["name"] for corner in limits["corner"]]
    compared = 0
    for spec in limits["spec"]:
        name = SIGNOFF_NAMES.get(spec["name"], spec["name"])
        if name not in ROW_BY_NAME:
            continue
        row = ROW_BY_NAME[name]
        assert (row.low, row.high) == (spec.get("min"), spec.get("max")), name
        # a row that names no corners holds at every corner of the limits
        assert list(row.corners) == spec.get("corners", every), name
        compared += 1
    assert compared == 13
