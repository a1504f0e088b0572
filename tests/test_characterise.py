import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from best_tail import characterise, verilog
from best_tail.bench import Corner, run_session
from best_tail.characterise import CharacteriseError, Thresholds

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "mcml_tt.lib"
EXTRACTED = ROOT / "build" / "extracted"
TT = Corner("tt", "tt", 1.2, 25, "typ", {"vref": 0.302})

# The case waves hold VOL 0.9 V and VOH 1.2 V, and Y ramps for 1 ns from 0.9 V to its top
CASE_THRESHOLDS = Thresholds(1.2, 0.9, 1.2)
CASE_RAMP = 0.5e-9


def case_session():
    return SimpleNamespace(figures=[{"ramp_s": CASE_RAMP, "i_standing": 11.3e-6}])


def measure_case(cases, name):
    waves = characterise.read_waves(cases / name, 1)
    return characterise.measure("mcml_buf_x1", "tt", case_session(), waves, CASE_THRESHOLDS, (0.075,), (8.0,), {"A": 0.3, "A_N": 0.3})


# THRESHOLDS

def test_edge_just_past_the_upper_slew_level_is_measured(cases):
    tables, _ = measure_case(cases, "characterise_edge_past.txt")
    assert tables["delay_rise"][0, 0] == pytest.approx(1e-9 * 0.15 / 0.245, rel=0.01)
    assert tables["slew_rise"][0, 0] == pytest.approx(1e-9 * 0.18 / 0.245, rel=0.01)


def test_edge_five_millivolts_short_of_the_upper_slew_level_fails(cases):
    with pytest.raises(CharacteriseError) as failure:
        measure_case(cases, "characterise_edge_short.txt")
    message = str(failure.value)
    assert "tt" in message and "arc A to Y" in message and "upper slew level" in message and "1.1400 V" in message


def test_thresholds_are_shares_of_the_output_levels():
    thresholds = Thresholds(1.2, 0.9, 1.2)
    assert (thresholds.lower, thresholds.middle, thresholds.upper) == pytest.approx((0.96, 1.05, 1.14))


def test_liberty_thresholds_are_the_middle_and_the_slew_points_of_own_levels():
    text = LIBRARY.read_text()
    for edge in ("rise", "fall"):
        assert liberty_percent(text, f"input_threshold_pct_{edge}") == 0.5
        assert liberty_percent(text, f"output_threshold_pct_{edge}") == 0.5
        assert liberty_percent(text, f"slew_lower_threshold_pct_{edge}") == 0.2
        assert liberty_percent(text, f"slew_upper_threshold_pct_{edge}") == 0.8


def test_levels_that_are_no_swing_fail():
    with pytest.raises(CharacteriseError):
        Thresholds(1.2, 1.2, 0.9)


# NEGATIVE DELAYS

RISES_EARLY = pytest.mark.xfail(strict=True, reason="at the slowest input slews and the lightest loads a rising output crosses the middle of its levels before the input does, because the balanced output sits above that middle")


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=RISES_EARLY) for corner in ("tt", "ss", "ff")])
def test_no_committed_table_holds_a_negative_delay(corner):
    assert characterise.negative_delays((ROOT / "lib" / f"mcml_{corner}.lib").read_text()) == []


def test_a_delay_just_below_zero_is_found(cases):
    found = characterise.negative_delays((cases / "liberty_delay_just_negative.lib").read_text())
    assert found == [("mcml_case", "Y", "A", "cell_fall", -0.0001)]


def test_a_delay_just_above_zero_passes(cases):
    assert characterise.negative_delays((cases / "liberty_delay_just_positive.lib").read_text()) == []


def test_a_garbled_delay_table_fails(cases):
    text = (cases / "liberty_delay_just_positive.lib").read_text().replace("0.0001", "0.0x01")
    with pytest.raises(CharacteriseError, match="no number"):
        characterise.negative_delays(text)


def test_a_timing_group_without_its_related_pin_fails(cases):
    text = (cases / "liberty_delay_just_positive.lib").read_text().replace('related_pin : "A";', "")
    with pytest.raises(CharacteriseError, match="no related_pin"):
        characterise.negative_delays(text)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_no_committed_transition_lies_past_the_slew_index(corner):
    assert characterise.transitions_past_limit((ROOT / "lib" / f"mcml_{corner}.lib").read_text()) == []


def test_a_transition_just_past_the_limit_is_found(cases):
    found = characterise.transitions_past_limit((cases / "liberty_transition_just_past.lib").read_text())
    assert found == [("mcml_case", "Y", "A", "fall_transition", 42.0, pytest.approx(4.0001))]


def test_a_transition_at_the_limit_passes(cases):
    assert characterise.transitions_past_limit((cases / "liberty_transition_at_limit.lib").read_text()) == []


# The fall row 0.30 to 5.0 ns reaches 4 ns at 4 + 3.7 / 4.7 x 38 = 33.915 fF
@pytest.mark.parametrize("ceiling, past", [("33.91", False), ("33.92", True)])
def test_max_capacitance_bounds_the_loads_that_are_judged(cases, ceiling, past):
    text = (cases / "liberty_transition_at_limit.lib").read_text().replace('"0.30, 3.8"', '"0.30, 5.0"').replace("max_capacitance : 42;", f"max_capacitance : {ceiling};")
    found = characterise.transitions_past_limit(text)
    assert bool(found) == past
    if past:
        assert [(entry[3], entry[4]) for entry in found] == [("fall_transition", 33.92)]


def test_a_limit_past_the_slew_index_fails(cases):
    text = (cases / "liberty_transition_at_limit.lib").read_text().replace("default_max_transition : 4;", "default_max_transition : 4.5;")
    with pytest.raises(CharacteriseError, match="past the slews"):
        characterise.transitions_past_limit(text)


def test_a_max_capacitance_past_the_loads_fails(cases):
    text = (cases / "liberty_transition_at_limit.lib").read_text().replace("max_capacitance : 42;", "max_capacitance : 43;")
    with pytest.raises(CharacteriseError, match="past its loads"):
        characterise.transitions_past_limit(text)


@pytest.mark.parametrize("change, message", [
    (("  default_max_transition : 4;\n", ""), "no default_max_transition"),
    (("      max_capacitance : 42;\n", ""), "no max_capacitance"),
    (("default_max_transition : 4;", "default_max_transition : 4x;"), "no number"),
    (('"0.30, 3.8"', '"0.30, 3.x8"'), "no number"),
    (('    index_2 ("4, 42");\n', ""), "no index_2"),
    (("fall_transition (delay_template)", "fall_transition (other_template)"), "names no template"),
    (('"0.30, 3.8", \\', '"0.30, 3.8, 3.9", \\'), "holds 5 values"),
])
def test_a_missing_or_garbled_transition_limit_or_table_fails(cases, change, message):
    text = (cases / "liberty_transition_at_limit.lib").read_text()
    assert change[0] in text
    with pytest.raises(CharacteriseError, match=message):
        characterise.transitions_past_limit(text.replace(*change))


def test_the_load_at_the_limit_is_the_lowest_crossing_in_either_order():
    # 3 to 7 ns reaches 4 ns at 12.5 fF, and 3 to 5 ns at 15 fF
    early, late = [0.5, 3.0, 7.0], [0.5, 3.0, 5.0]
    assert characterise.load_at_limit([5, 10, 20], [early, late], 4.0) == 12.5
    assert characterise.load_at_limit([5, 10, 20], [late, early], 4.0) == 12.5


def test_a_table_that_stays_under_the_limit_keeps_its_heaviest_load():
    assert characterise.load_at_limit([5, 10, 20], [[0.5, 2.0, 3.9], [0.4, 1.0, 4.0]], 4.0) == 20.0


def test_the_load_at_the_limit_is_cut_to_lie_inside():
    # 1 to 5 ns between 10 and 13 fF reaches 4 ns at 12.25 fF, and between 10 and 13.01 fF at 12.2575
    assert characterise.load_at_limit([10, 13], [[1.0, 5.0]], 4.0) == 12.25
    assert characterise.load_at_limit([10, 13.01], [[1.0, 5.0]], 4.0) == 12.25


def test_a_transition_past_the_limit_at_the_lightest_load_fails():
    with pytest.raises(CharacteriseError, match="lightest load"):
        characterise.load_at_limit([5, 10], [[0.5, 1.0], [4.1, 5.0]], 4.0)


@pytest.mark.parametrize("table", [[[0.5, float("nan")]], [[0.5, 1.0, 2.0]]])
def test_a_garbled_transition_table_fails_the_load_at_the_limit(table):
    with pytest.raises(CharacteriseError, match="does not fit"):
        characterise.load_at_limit([5, 10], table, 4.0)


# GARBLED AND MISSING INPUTS

def test_waves_with_one_garbled_value_fail(cases):
    with pytest.raises(CharacteriseError, match="garbled number"):
        characterise.read_waves(cases / "characterise_waves_garbled.txt", 1)


def test_liberty_table_with_one_garbled_value_fails(tmp_path):
    text = LIBRARY.read_text()
    first = re.search(r"cell_rise \(\w+\) \{\s*values \( \\\s*\"([^,]+),", text)
    garbled = text[: first.start(1)] + "0.1x5" + text[first.end(1):]
    with pytest.raises(verilog.VerilogError, match="no number"):
        verilog.path_delays(garbled, "mcml_buf_x1")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="no waves"):
        characterise.read_waves(tmp_path / "waves.txt", 1)


def test_missing_extracted_netlist_fails(tmp_path):
    corners, settings, fixture = characterise.read_settings(ROOT / "signoff" / "mcml.toml", "mcml_buf_x1")
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.simulate("mcml_buf_x1", TT, settings, fixture, tmp_path, tmp_path / "work")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_settings(tmp_path / "mcml.toml", "mcml_buf_x1")


def test_missing_liberty_fails_the_verilog_generator(tmp_path):
    code = verilog.main(["mcml_buf_x1", "--lib", str(tmp_path / "none.lib"), "--model", str(ROOT / "verilog" / "mcml_buf_x1.v"), "--out", str(tmp_path / "out.v")])
    assert code == 1 and not (tmp_path / "out.v").exists()


# SLOWEST SIDE STATE

@pytest.mark.parametrize("order", [("B=0", "B=1"), ("B=1", "B=0")])
def test_the_slowest_side_state_is_taken_in_either_order(order):
    fast = np.array([[100e-12, 200e-12], [300e-12, 400e-12]])
    slow = np.array([[150e-12, 180e-12], [320e-12, 500e-12]])
    tables = {order[0]: fast, order[1]: slow} if order[0] == "B=0" else {order[0]: slow, order[1]: fast}
    assert np.array_equal(characterise.slowest(tables), np.array([[150e-12, 200e-12], [320e-12, 500e-12]]))


def test_a_side_state_that_is_not_finite_fails():
    with pytest.raises(CharacteriseError):
        characterise.slowest({"B=0": np.array([[1.0, np.nan]]), "B=1": np.array([[1.0, 2.0]])})


# BENDS

def test_a_bend_keeps_the_point_between_base_points():
    axis = np.arange(9.0)
    straight = np.outer(np.ones(2), axis * 1e-10)
    bent = straight.copy()
    bent[:, 3] += 0.5e-10
    slews = np.full(9, 1e-10)
    assert characterise.kept_indices(axis, [straight], slews, 1) == [0, 2, 4, 6, 8]
    assert characterise.kept_indices(axis, [bent], slews, 1) == [0, 2, 3, 4, 6, 8]


# LIBERTY AGAINST A PLAIN DECK

def liberty_table(text, arc_pin, related, kind):
    pin = re.search(rf"pin \({arc_pin}\) \{{(.*?)internal_power", text, re.S)[1]
    timing = next(block for block in pin.split("timing ()") if f'related_pin : "{related}"' in block)
    values = re.search(rf"{kind} \(\w+\) \{{\s*values \((.*?)\);", timing, re.S)[1]
    rows = re.findall(r'"([^"]+)"', values)
    return np.array([[float(word) for word in row.split(",")] for row in rows])


def liberty_axes(text):
    template = re.search(r"lu_table_template \(\w+\) \{(.*?)\}", text, re.S)[1]
    return [np.array([float(word) for word in re.search(rf'index_{k} \("([^"]+)"\)', template)[1].split(",")]) for k in (1, 2)]


def liberty_percent(text, key):
    return float(re.search(rf"{key} : ([\d.]+);", text)[1]) / 100


def test_liberty_delay_and_slew_match_a_plain_transient_deck(cases, tmp_path):
    assert (EXTRACTED / "mcml_buf_x1.spice").is_file(), "needs the extracted netlists of signoff extract (make build)"
    text = LIBRARY.read_text()
    slews, loads = liberty_axes(text)
    row, column = 1, 1
    slew, load = slews[row] * 1e-9, loads[column] * 1e-15
    middle, lower, upper = (liberty_percent(text, key) for key in ("input_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"))
    low, high = TT.vdd - 0.3, TT.vdd
    point = {
        "ramp": slew / (upper - lower), "a_low": low, "a_high": high, "load": load,
        "input_share": middle, "output_share": middle, "lower_share": lower, "upper_share": upper,
    }
    netlists = [EXTRACTED / "mcml_buf_x1.spice", EXTRACTED / "mcml_bias.spice"]
    session = run_session(cases / "characterise_check_tran.sp", TT, [point], netlists, ["delay_ps", "slew_ps", "vol_v", "voh_v"], tmp_path)
    figures = session.figures[0]

    delay = liberty_table(text, "Y", "A", "cell_rise")[row, column] * 1e3
    transition = liberty_table(text, "Y", "A", "rise_transition")[row, column] * 1e3
    # 5 %, or 2 ps where that is more: a doubled or a swapped edge lies far outside
    assert delay == pytest.approx(figures["delay_ps"], rel=0.05, abs=2)
    assert transition == pytest.approx(figures["slew_ps"], rel=0.05, abs=2)
    assert abs(liberty_table(text, "Y", "A", "cell_fall")[row, column] * 1e3 - figures["delay_ps"]) > 0.1 * figures["delay_ps"]


# LOAD RANGE

def load_range_failure(farads_a, farads_a_n):
    with pytest.raises(CharacteriseError) as caught:
        characterise.check_load_range("mcml_buf_x1", "tt", characterise.DENSE_LOADS_FF, {"A": farads_a, "A_N": farads_a_n})
    return str(caught.value)


def load_range_holds(farads):
    light, heavy = characterise.LIGHT_INPUTS, characterise.HEAVY_INPUTS
    first, last = characterise.DENSE_LOADS_FF[0] * 1e-15, characterise.DENSE_LOADS_FF[-1] * 1e-15
    return light[0] * farads <= first <= light[1] * farads, last >= heavy * farads


def test_loads_that_start_past_the_light_end_fail():
    # A takes an input that holds; A_N takes so little that the first load is more than LIGHT_INPUTS[1] of it,
    # while the last load still reaches HEAVY_INPUTS of it
    good = 4.1e-15
    small = characterise.DENSE_LOADS_FF[0] * 1e-15 / characterise.LIGHT_INPUTS[1] * 0.9
    assert load_range_holds(good) == (True, True)
    assert load_range_holds(small) == (False, True)
    assert "do not run from one input of A_N" in load_range_failure(good, small)


def test_loads_that_stop_short_of_the_heavy_end_fail():
    # A_N takes so much that the last load is under HEAVY_INPUTS of it, while the first load lies in the light range
    good = 4.1e-15
    large = characterise.DENSE_LOADS_FF[-1] * 1e-15 / characterise.HEAVY_INPUTS * 1.1
    assert load_range_holds(good) == (True, True)
    assert load_range_holds(large) == (True, False)
    assert "do not run from one input of A_N" in load_range_failure(good, large)


def test_loads_that_suit_every_input_pass():
    characterise.check_load_range("mcml_buf_x1", "tt", characterise.DENSE_LOADS_FF, {"A": 4.1e-15, "A_N": 4.1e-15})


# ARC PLANS

def test_the_buffer_has_one_plan_and_the_and2_one_for_each_input():
    assert characterise.plans_of(characterise.cell_logic("mcml_buf_x1")) == [characterise.Plan("A", (), 1)]
    plans = characterise.plans_of(characterise.cell_logic("mcml_and2_x1"))
    assert plans == [characterise.Plan("A", (("B", 1),), 1), characterise.Plan("B", (("A", 1),), 1)]
    assert plans[0].when == "B & !B_N" and plans[0].name == "a_b1"


def test_the_xor2_switches_each_input_both_ways():
    plans = characterise.plans_of(characterise.cell_logic("mcml_xor2_x1"))
    assert [(plan.pin, plan.side, plan.sense) for plan in plans] == [
        ("A", (("B", 0),), 1), ("A", (("B", 1),), -1), ("B", (("A", 0),), 1), ("B", (("A", 1),), -1),
    ]


def test_the_mux2_data_inputs_have_two_side_states_of_one_sense():
    plans = characterise.plans_of(characterise.cell_logic("mcml_mux2_x1"))
    data = [plan for plan in plans if plan.pin == "A0"]
    assert [dict(plan.side) for plan in data] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert {plan.sense for plan in data} == {1}
    select = [plan for plan in plans if plan.pin == "S"]
    assert [(dict(plan.side), plan.sense) for plan in select] == [({"A0": 0, "A1": 1}, 1), ({"A0": 1, "A1": 0}, -1)]


def test_a_cell_the_characteriser_does_not_know_fails():
    with pytest.raises(CharacteriseError, match="no combinational cell"):
        characterise.cell_logic("mcml_latch_x1")


def test_the_deck_holds_the_side_inputs_at_their_levels(tmp_path):
    _, settings, fixture = characterise.read_settings(ROOT / "signoff" / "mcml.toml", "mcml_buf_x1")
    logic = characterise.cell_logic("mcml_and2_x1")
    text = characterise.deck_text("mcml_and2_x1", settings, fixture, characterise.Plan("B", (("A", 1),), 1), logic)
    assert "va b 0 pwl(" in text and "va_n b_n 0 pwl(" in text
    assert "\nvheld_a a 0 {vdd}\n" in text and "\nvheld_a_n a_n 0 {vdd - 0.3}\n" in text
    assert "xdut a a_n b b_n y y_n vdd_cell VSS VRFN VRFP mcml_and2_x1" in text


@pytest.mark.parametrize("cell", ["mcml_buf_x1", "mcml_and2_x1", "mcml_xor2_x1", "mcml_mux2_x1"])
def test_every_plan_names_each_element_once(cell):
    _, settings, fixture = characterise.read_settings(ROOT / "signoff" / "mcml.toml", "mcml_buf_x1")
    logic = characterise.cell_logic(cell)
    for plan in characterise.plans_of(logic):
        text = characterise.deck_text(cell, settings, fixture, plan, logic)
        netlist = text.split(".control")[0].splitlines()[1:]
        names = [line.split()[0].lower() for line in netlist if line.strip() and line.strip()[0].isalpha()]
        assert len(names) == len(set(names)), f"{plan.name}: {sorted(name for name in names if names.count(name) > 1)}"


# TIMED VERILOG

@pytest.mark.parametrize("swapped", [False, True])
def test_a_path_of_two_side_states_takes_the_slower_of_each_edge(cases, swapped):
    # the first side state has the slower rise (0.50 ns) and the second the slower fall (0.25 ns),
    # in the file's order and swapped
    text = (cases / "liberty_two_side_states.lib").read_text()
    if swapped:
        first = text.index("      timing () {")
        second = text.index("      timing () {", first + 1)
        end = text.index("    }\n  }\n}")
        text = text[:first] + text[second:end] + text[first:second] + text[end:]
    assert verilog.path_delays(text, "mcml_case") == {("A", "Y"): (0.50, 0.25)}


# POINTS SET IN PLACE

def test_points_set_by_alter_lines_match_points_set_by_reset(tmp_path):
    # Two points of the buffer at tt, a fast and a slow edge at two loads, run once with each point's
    # parameters and a reset, and once with the alter lines that spare the reset
    assert (EXTRACTED / "mcml_buf_x1.spice").is_file(), "needs the extracted netlists of signoff extract (make build)"
    corners, settings, fixture = characterise.read_settings(characterise.CONFIG, "mcml_buf_x1")
    corner = characterise.corner_named(corners, "tt")
    found = {}
    for reset in (True, False):
        session, waves, _ = characterise.simulate("mcml_buf_x1", corner, settings, fixture, EXTRACTED, tmp_path / str(reset),
                                                  slews_ns=(0.03, 1.2), loads_ff=(4.0, 42.0), reset=reset)
        thresholds = Thresholds(corner.vdd, session.figures[0]["vol"], session.figures[0]["voh"])
        found[reset], _ = characterise.measure("mcml_buf_x1", "tt", session, waves, thresholds, (0.03, 1.2), (4.0, 42.0), {"A": 0.3, "A_N": 0.3})
    for key, table in found[True].items():
        assert np.allclose(found[False][key], table, rtol=1e-4, atol=1e-14 if key.startswith("energy") else 1e-13), key


def test_corners_without_an_output_each_fail(tmp_path, capsys):
    assert characterise.main(["mcml_buf_x1", "--corner", "tt", "ss", "--out", str(tmp_path / "one.lib")]) == 1
    assert "2 corners and 1 output files" in capsys.readouterr().err
    assert not (tmp_path / "one.lib").exists()


# LIBRARY LEVELS

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_library_names_the_lowest_and_highest_levels_of_its_views(cases, order):
    with open(cases / "characterise_levels_unequal.toml", "rb") as handle:
        entries = tomllib.load(handle)["view"]
    views = [
        characterise.CellView(cell=entries[index]["cell"], area=10.0, slews=[0.03, 0.1], loads=[1.0, 4.0], leakage={"": 1e-5},
                              capacitance={}, outputs=[], levels=tuple(entries[index]["levels"]))
        for index in order
    ]
    text = characterise.library_text(TT, views, "test")
    assert "(0.8950 V to 1.2000 V at this corner)" in text
