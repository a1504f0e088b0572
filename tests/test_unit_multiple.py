import math
import tomllib

import pytest

from best_tail.sizing import unit_multiple_errors

UNIT = {"current_ua": 19.03, "tail": {"w_um": 1.08, "l_um": 0.52}, "load": {"w_um": 1.73, "l_um": 0.52}}


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def errors_of(sizing, unit=UNIT):
    return unit_multiple_errors(unit, sizing, "cell")


# COMMITTED CELLS

def test_committed_sizings_are_unit_multiples(root):
    paths = sorted(root.glob("cells/*/sizing.toml"))
    assert {"mcml_buf_x1", "mcml_bias"} <= {path.parent.name for path in paths}
    unit = read_toml(root / "cells" / "unit.toml")
    for path in paths:
        assert unit_multiple_errors(unit, read_toml(path), path.parent.name) == []


# PLANTED CASES

# case file, the fragments its one error must hold
PLANTED = [
    ("unit_multiple_tail_off_step.toml", ["[tail] w_um 2.225", "whole multiple", "1.08"]),
    ("unit_multiple_load_length.toml", ["[load] l_um is 0.39", "0.52"]),
    ("unit_multiple_drive_half.toml", ["drive 1.5"]),
]


@pytest.fixture
def case_unit(cases):
    return read_toml(cases / "unit_multiple_unit.toml")


@pytest.mark.parametrize("case, fragments", PLANTED, ids=[case for case, _ in PLANTED])
def test_planted_case_fails(cases, case_unit, case, fragments):
    errors = unit_multiple_errors(case_unit, read_toml(cases / case), case)
    assert len(errors) == 1, errors
    assert errors[0].startswith(f"{case}: ") and all(fragment in errors[0] for fragment in fragments), errors


def test_garbled_tail_names_both_fields(cases, case_unit):
    errors = unit_multiple_errors(case_unit, read_toml(cases / "unit_multiple_tail_garbled.toml"), "cell")
    assert len(errors) == 2 and "[tail] w_um is '2.16 um'" in errors[0] and "[tail] l_um is None" in errors[1], errors


def test_double_tail_passes(cases, case_unit):
    assert unit_multiple_errors(case_unit, read_toml(cases / "unit_multiple_tail_double.toml"), "double") == []


def test_garbled_unit_fails(cases):
    unit = read_toml(cases / "unit_multiple_unit_garbled.toml")
    errors = unit_multiple_errors(unit, read_toml(cases / "unit_multiple_tail_double.toml"), "double")
    joined = "\n".join(errors)
    assert "current_ua" in joined and "unit [tail] w_um" in joined and "unit [load] l_um" in joined, errors
    assert len(errors) == 3, errors


# LIMITS

@pytest.mark.parametrize("factor, passes", [(1 + 5e-7, True), (1 - 5e-7, True), (1 + 2e-6, False), (1 - 2e-6, False)])
def test_width_tolerance(factor, passes):
    sizing = {"tail": {"w_um": 2 * 1.08 * factor, "l_um": 0.52}}
    assert (errors_of(sizing) == []) == passes


@pytest.mark.parametrize("factor, passes", [(1 + 5e-7, True), (1 - 5e-7, True), (1 + 2e-6, False), (1 - 2e-6, False)])
def test_length_tolerance(factor, passes):
    sizing = {"load": {"w_um": 3 * 1.73, "l_um": 0.52 * factor}}
    assert (errors_of(sizing) == []) == passes


@pytest.mark.parametrize("w_um", [1.08, 3.24, 10.8])
def test_whole_multiples_pass(w_um):
    assert errors_of({"tail": {"w_um": w_um, "l_um": 0.52}}) == []


@pytest.mark.parametrize("w_um", [0.54, 0.005, 1.62, 1.08 + 0.005, 3.24 - 0.065])
def test_fractions_fail(w_um):
    assert errors_of({"tail": {"w_um": w_um, "l_um": 0.52}}) != []


@pytest.mark.parametrize("drive, passes", [(1, True), (2, True), (0, False), (-1, False), (2.0, False), (True, False), ("2", False)])
def test_drive(drive, passes):
    assert (errors_of({"drive": drive}) == []) == passes


# MISSING AND GARBLED

@pytest.mark.parametrize("table", [3, {"w_um": 2.16}, {"l_um": 0.52}, {"w_um": math.nan, "l_um": 0.52},
                                   {"w_um": -2.16, "l_um": 0.52}, {"w_um": 0, "l_um": 0.52}, {"w_um": True, "l_um": 0.52}])
def test_garbled_own_tail_fails(table):
    assert errors_of({"tail": table}) != []


@pytest.mark.parametrize("key", ["tail", "load", "current_ua"])
def test_unit_missing_value_fails(key):
    unit = {name: value for name, value in UNIT.items() if name != key}
    assert any(key in error for error in errors_of({}, unit)), errors_of({}, unit)


@pytest.mark.parametrize("unit", [None, "unit", {"current_ua": 19.03, "tail": {"w_um": "1.08", "l_um": 0.52}, "load": UNIT["load"]}])
def test_garbled_unit_fails_even_without_overrides(unit):
    assert errors_of({"drive": 1}, unit) != []


def test_garbled_sizing_fails():
    assert errors_of(None) != []


def test_other_keys_are_not_judged():
    sizing = {"pair": {"w_um": 1.99, "l_um": 0.26}, "ota_tail": {"w_um": 0.54, "l_um": 0.52}, "segment": {"w_um": 0.5, "l_um": 2.8}}
    assert errors_of(sizing) == []
