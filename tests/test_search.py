import tomllib
from dataclasses import replace

import pytest

from best_tail.bench import Corner, run_session
from best_tail.constraints import ROW_BY_NAME
from best_tail.search import main as search_main
from best_tail.search import (
    CAPS, DC_DECK, DC_FIGURES, LOAD_DECK, TAIL_DECK, SMOKE_CURRENT_STEPS, WIDTHS_UM, Grid, SearchError, SupplyPoint,
    bisect_first, bisection_depth, centred_vref, check_counts, judge, shortfall, locked_range_text, narrowest_inside, parametric_netlist,
    plan_counts, read_locked_range, smallest_device, spec_corners, tail_corners, tail_passes, tail_width, unit_current_ua, vrfp_windows,
    swing_extremes, worst_first,
)

TT = Corner("tt", "tt", 1.2, 25, "typ", {"vref": 0.295})
SS = Corner("ss", "ss", 1.08, 125, "wcs", {"vref": 0.295})


# GRID AND COUNTS

def test_grid_is_the_plans():
    full = Grid.full()
    assert (len(full.tail_widths), len(full.tail_lengths), len(full.currents)) == (27, 7, 37)
    assert full.tail_widths[0] == 0.30 and full.tail_widths[-1] == 1.99
    assert full.tail_lengths[0] == 0.26 and full.tail_lengths[-1] == 0.65
    assert unit_current_ua(0) == 0.5 and unit_current_ua(36) == 256


def test_full_and_smoke_plans_fit_their_caps():
    check_counts(plan_counts(Grid.full(), 8, 3))
    smoke = plan_counts(Grid.smoke(), 2, 1)
    check_counts(smoke)
    assert smoke["load"] == len(SMOKE_CURRENT_STEPS) * 27 * 2


def sized_grid(currents=1, widths=1, lengths=1, pair_widths=1, pair_lengths=1):
    return Grid(tuple(range(currents)), (0.3,) * widths, (0.26,) * lengths, (0.3,) * widths, (0.26,) * lengths, (0.3,) * pair_widths, (0.26,) * pair_lengths)


# Each grid puts one stage at its cap and the others under theirs
@pytest.mark.parametrize("stage, grid", [
    ("load", sized_grid(widths=CAPS["load"])),
    ("tail", sized_grid(lengths=CAPS["tail"])),
    ("pair", sized_grid(pair_widths=1023, pair_lengths=CAPS["pair"] // 10)),
    ("transient", sized_grid(pair_lengths=CAPS["transient"])),
])
def test_a_plan_at_its_cap_runs_and_one_point_past_stops(stage, grid):
    counts = plan_counts(grid, 2, 1)
    assert counts[stage] == CAPS[stage]
    check_counts(counts)
    counts[stage] += 1
    with pytest.raises(SearchError, match=f"the {stage} stage plans {CAPS[stage] + 1} points a corner, past its cap of {CAPS[stage]}"):
        check_counts(counts)


@pytest.mark.parametrize("drawn, resizes, message", [(9, 3, "9 drawn points"), (8, 4, "4 re-sizes")])
def test_layout_stage_past_its_caps_stops(drawn, resizes, message):
    with pytest.raises(SearchError, match=message):
        check_counts(plan_counts(Grid.smoke(), drawn, resizes))


def test_counts_come_from_the_plan_alone():
    # The pair stage counts the bisection of every unit the load stage could keep
    counts = plan_counts(Grid.full(), 8, 3)
    assert counts == {"load": 6993, "tail": 37 * 7 * 5, "pair": 37 * 7 * 7 * 5, "trees": 37 * 7 * 7 * (3 + 4), "transient": 37 * 7 * 7, "drawn": 8, "resize": 3}


# BISECTION

@pytest.mark.parametrize("count, depth", [(1, 1), (2, 2), (3, 2), (14, 4), (27, 5)])
def test_bisection_depth(count, depth):
    assert bisection_depth(count) == depth


def test_bisection_finds_the_first_passing_index_within_its_depth():
    first = {"a": 0, "b": 13, "c": 26, "d": None}
    calls = []

    def evaluate(middles):
        calls.append(dict(middles))
        return {key: (first[key] is not None and index >= first[key], f"{key}{index}") for key, index in middles.items()}

    found = bisect_first(list(first), 27, evaluate)
    assert found == {"a": (0, "a0"), "b": (13, "b13"), "c": (26, "c26"), "d": None}
    assert len(calls) <= bisection_depth(27)


def test_bisection_takes_a_count_for_each_key():
    found = bisect_first(["short", "long"], {"short": 3, "long": 20}, lambda middles: {key: (index >= 2, index) for key, index in middles.items()})
    assert found == {"short": (2, 2), "long": (2, 2)}


# PICKS

WINDOWS = {"tt": (0.24, 0.69), "ss": (0.27, 0.64)}


@pytest.mark.parametrize("order", [(0.56, 0.43, 0.69), (0.69, 0.43, 0.56)])
def test_narrowest_load_inside_the_window_is_kept_in_either_order(order):
    values = {0.43: {"tt": 0.2399, "ss": 0.30}, 0.56: {"tt": 0.2401, "ss": 0.30}, 0.69: {"tt": 0.5, "ss": 0.5}}
    assert narrowest_inside({width: values[width] for width in order}, WINDOWS) == 0.56


def test_load_past_the_window_top_or_undefined_is_dropped():
    assert narrowest_inside({0.43: {"tt": 0.6901, "ss": 0.5}, 0.56: {"tt": None, "ss": 0.5}}, WINDOWS) is None
    assert narrowest_inside({0.43: {"tt": 0.69, "ss": 0.64}}, WINDOWS) == 0.43


@pytest.mark.parametrize("passing, expected", [
    ({0.26: 0.56, 0.52: 0.30}, (0.56, 0.26)),  # 0.1456 against 0.156 um2
    ({0.52: 0.30, 0.26: 0.56}, (0.56, 0.26)),
    ({0.26: 0.69, 0.52: 0.30}, (0.30, 0.52)),  # 0.1794 against 0.156 um2
    ({0.52: 0.30, 0.26: 0.69}, (0.30, 0.52)),
    ({0.26: None, 0.52: None}, None),
])
def test_smallest_tail_by_area_in_either_order(passing, expected):
    assert smallest_device(passing) == expected


def test_equal_areas_take_the_shorter_device():
    assert smallest_device({0.52: 0.30, 0.26: 0.60}) == (0.60, 0.26)


def tail_case(cases, change=None):
    with open(cases / "search_tails.toml", "rb") as handle:
        table = tomllib.load(handle)
    figures = {corner: dict(values) for corner, values in table["kept_9u51"].items()}
    if change:
        edit = table["changes"][change]
        figures[edit["corner"]][edit["figure"]] = edit["value"]
    return figures


@pytest.mark.parametrize("change, kept", [
    (None, True),  # the copy carries 1.0112 at tt, past the old 1 % bound, and is kept
    ("out_of_saturation", False),
    ("cmrr_under", False),
    ("cmrr_at", True),
    ("copy_under", False),
    ("copy_at", True),
])
def test_tail_is_kept_on_its_copy_floor_saturation_and_cmrr(cases, change, kept):
    figures = tail_case(cases, change)
    width = tail_width((3, figures), WIDTHS_UM) if tail_passes(figures, "tt", "ss_cold") else None
    assert (width == WIDTHS_UM[3]) is kept


def test_the_kept_case_is_the_bench_s_own_figure(cases, tmp_path):
    corners = spec_corners()
    point = {"w_tail": "0.3u", "l_tail": "0.65u", "ng_tail": 1, "iu": "9.51366u"}
    figures = ["tail_ratio", "tail_headroom", "cmrr"]
    for name in ("tt", "ss_cold"):
        measured = run_session(TAIL_DECK, corners[name], [point], [], figures, tmp_path / name).figures[0]
        for figure in figures:
            assert measured[figure] == pytest.approx(tail_case(cases)[name][figure], rel=1e-3)


def test_tail_corners_need_a_typical_and_a_slow_corner():
    assert tail_corners([TT, SS]) == ("tt", "ss")
    with pytest.raises(SearchError, match="needs a typical and a slow corner"):
        tail_corners([SS])


def test_worst_corners_run_first():
    names = [corner.name for corner in worst_first([TT, SS, Corner("sf", "sf", 1.08, 125, "wcs")])]
    assert names == ["sf", "ss", "tt"]


# LOCKED RANGE

def test_locked_range_gives_the_window_less_the_margin(tmp_path):
    path = tmp_path / "range.toml"
    path.write_text("[corner.tt]\nlow_v = 0.19\nhigh_v = 0.74\n[corner.ss]\nlow_v = 0.22\nhigh_v = 0.69\n")
    point = SupplyPoint("1.2", (TT, SS), (TT, SS), False)
    windows = vrfp_windows(point, read_locked_range(path))
    assert windows["tt"] == pytest.approx((0.24, 0.69)) and windows["ss"] == pytest.approx((0.27, 0.64))


def test_ideal_bias_takes_any_gate_voltage():
    point = SupplyPoint("0.7", (TT,), (TT,), True)
    assert vrfp_windows(point) == {"tt": (0.0, 1.2)}


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[corner.tt\nlow_v = 1", "garbled"),
    ("[corner.tt]\nlow_v = 0.5\n", "needs numbers low_v and high_v"),
    ("[corner.tt]\nlow_v = 0.5\nhigh_v = 0.5\n", "not under high_v"),
])
def test_bad_locked_range_fails(tmp_path, text, message):
    path = tmp_path / "range.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SearchError, match=message):
        read_locked_range(path)


def test_a_corner_without_a_range_fails(tmp_path):
    point = SupplyPoint("1.2", (TT, SS), (TT,), False)
    with pytest.raises(SearchError, match="no locked VRFP range for corner ss"):
        vrfp_windows(point, {"tt": (0.2, 0.7)})


def test_locked_range_table_needs_both_ends(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nbias_vrfp_locked_low,tt,0.19,V,layout\nbias_vrfp_locked_high,tt,0.74,V,layout\nbias_vrfp_locked_low,ss,0.22,V,layout\n")
    with pytest.raises(SearchError, match="no locked range at ss"):
        locked_range_text(values, "test")
    values.write_text("row,where,value,unit,netlist\nbias_vrfp_locked_low,tt,0.19,V,layout\nbias_vrfp_locked_high,tt,x,V,layout\n")
    with pytest.raises(SearchError, match="garbled value"):
        locked_range_text(values, "test")


# SIMULATION

def test_load_stage_gate_voltage_carries_the_unit_current(tmp_path):
    # Second simulation: the load with its gate at the found VRFP, drain one swing below VDD
    step, width, length = 21, 1.3, 0.52
    session = run_session(LOAD_DECK, TT, [{"w_load": f"{width}u", "l_load": f"{length}u", "ng_load": 2}], [], [f"vrfp_{step}"], tmp_path / "load")
    vrfp = session.figures[0][f"vrfp_{step}"]
    deck = tmp_path / "check.sp"
    deck.write_text(
        "load current at the found gate voltage\n"
        f"vsupply vdd 0 {{vdd}}\nvdrain drain 0 {{vdd-0.3}}\nvgate gate 0 {vrfp}\n"
        f"xload drain gate vdd vdd sg13_lv_pmos w={width}u l={length}u ng=2\n"
        ".control\nop\nlet i_load = abs(i(vdrain))\nprint i_load\n.endc\n.end\n"
    )
    check = run_session(deck, TT, [{}], [], ["i_load"], tmp_path / "check")
    assert check.figures[0]["i_load"] == pytest.approx(unit_current_ua(step) * 1e-6, rel=0.002)


def test_gate_voltage_past_the_loads_reach_has_no_value(tmp_path):
    session = run_session(LOAD_DECK, TT, [{"w_load": "0.3u", "l_load": "0.65u", "ng_load": 2}], [], ["vrfp_36", "vrfp_0"], tmp_path)
    assert session.figures[0]["vrfp_36"] is None and session.figures[0]["vrfp_36_defined"] == 0
    assert session.figures[0]["vrfp_0"] is not None


def test_pair_with_no_unity_gain_fails_nm_and_the_session_goes_on(tmp_path):
    # 256 uA through a 0.30/0.26 pair gives no unity-gain point; the next point has one. The bias
    # takes an ideal iu here, since no swing resistor on the grid reaches 256 uA
    netlist = tmp_path / "parametric.spice"
    netlist.write_text(parametric_netlist(swing_branch=False))
    common = {"tail_w": "1.04u", "tail_l": "0.26u", "tail_ng": 2, "load_w": "1.3u", "load_l": "0.26u", "load_ng": 2}
    points = [
        dict(common, iu="256u", pair_w="0.3u", pair_l="0.26u", pair_ng=2, w_pair="0.3u", l_pair="0.26u", ng_pair=2),
        dict(common, iu="13.45u", pair_w="1.99u", pair_l="0.26u", pair_ng=2, w_pair="1.99u", l_pair="0.26u", ng_pair=2),
    ]
    session = run_session(DC_DECK, TT, points, [netlist], DC_FIGURES, tmp_path / "dc")
    first, second = session.figures
    row = replace(ROW_BY_NAME["nm"], corners=("tt",))
    assert first["nm"] is None
    assert any("no unity-gain point" in reason for reason in judge({"tt": first}, [row]))
    assert second["nm"] is not None


@pytest.mark.parametrize("vref", [0.24, 0.30])
def test_pre_layout_swing_follows_the_reference_through_the_swing_branch(tmp_path, vref):
    # Hand calculation: the replica drops IREF x 48 segments = vref, through two copies of IREF
    # into Rsw's 24 segments, so the buffer swings vref less the copy's error (about 1 % at tt).
    # An ideal 0.3 V target would give 0.3 V at both references.
    netlist = tmp_path / "parametric.spice"
    netlist.write_text(parametric_netlist())
    assert all(f"X{name} " in netlist.read_text() for name in ("MST1", "MST2", "MSC1", "MSC2", "MCC", "MCB", "R24"))
    point = {"iu": "11.31u", "tail_w": "0.3u", "tail_l": "0.52u", "tail_ng": 1, "load_w": "0.95u", "load_l": "0.52u", "load_ng": 2,
             "pair_w": "1.86u", "pair_l": "0.26u", "pair_ng": 2, "w_pair": "1.86u", "l_pair": "0.26u", "ng_pair": 2}
    corner = Corner("tt", "tt", 1.2, 25, "typ", {"vref": vref})
    session = run_session(DC_DECK, corner, [point], [netlist], DC_FIGURES, tmp_path / "dc")
    assert session.figures[0]["swing_y"] == pytest.approx(vref, rel=0.04)


@pytest.mark.parametrize("nm_tt, nm_ss, expected", [(0.118, 0.12, 0.0167), (0.12, 0.118, 0.0167), (0.12, 0.12, 0.0), (None, 0.12, 1.0)])
def test_shortfall_adds_each_failing_value_past_its_limit(nm_tt, nm_ss, expected):
    figures = {"tt": {"nm": nm_tt} if nm_tt is not None else {"nm_defined": 0}, "ss": {"nm": nm_ss}}
    row = replace(ROW_BY_NAME["nm"], corners=("tt", "ss"))
    assert shortfall(figures, [row]) == pytest.approx(expected, abs=1e-4)


# TAIL STAGE AGAINST SECOND SIMULATIONS

TAIL_POINT = {"w_tail": "0.43u", "l_tail": "0.52u", "ng_tail": 1, "iu": "11.3137u"}


@pytest.fixture(scope="module")
def tail_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tail")
    figures = ["tail_ratio", "tail_vds", "cmrr"]
    return run_session(TAIL_DECK, TT, [TAIL_POINT], [], figures, folder).figures[0], folder


def test_tail_ratio_equals_a_copy_with_its_drain_held(tail_bench):
    figures, folder = tail_bench
    deck = folder / "held.sp"
    deck.write_text(
        "tail copy with its drain held at the bench's tail voltage\n"
        ".param w_tail=0.43u l_tail=0.52u iu=11.3137u\n"
        "iunit vdd vrfn {iu}\nvsupply vdd 0 {vdd}\n"
        "xdiode vrfn vrfn 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng=1\n"
        f"vdrain drain 0 {figures['tail_vds']}\n"
        "xtail drain vrfn 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng=1\n"
        ".control\nop\nlet held_ratio = abs(i(vdrain))/11.3137e-6\nprint held_ratio\n.endc\n.end\n"
    )
    held = run_session(deck, TT, [{}], [], ["held_ratio"], folder / "held").figures[0]["held_ratio"]
    assert figures["tail_ratio"] == pytest.approx(held, rel=0.002)


def test_tail_cmrr_equals_dc_gains(tail_bench):
    # Second simulation: the bench's own circuit, with the gains taken from DC steps instead of AC
    figures, folder = tail_bench
    circuit = TAIL_DECK.read_text().split(".control")[0]
    circuit = circuit.replace(".param w_tail=1u l_tail=0.26u ng_tail=1 iu=10u", ".param w_tail=0.43u l_tail=0.52u ng_tail=1 iu=11.3137u")
    deck = folder / "dc_gains.sp"
    deck.write_text(
        circuit
        + ".control\n"
        + "dc vid -1m 1m 1m\nlet adm = abs(v(y)[2] - v(y_n)[2] - v(y)[0] + v(y_n)[0])/2m\nset adm_value = \"$&adm\"\n"
        + "dc vcm 0.99 1.11 0.06\nlet acm = abs(v(y)[2] - v(y)[0])/0.12\nlet dc_cmrr = $adm_value/acm\nprint dc_cmrr\n.endc\n.end\n"
    )
    dc_cmrr = run_session(deck, TT, [{}], [], ["dc_cmrr"], folder / "dc").figures[0]["dc_cmrr"]
    assert figures["cmrr"] == pytest.approx(dc_cmrr, rel=0.1)


def test_locked_range_command_writes_the_table_and_fails_on_a_missing_run(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nbias_vrfp_locked_low,tt,0.19,V,layout\nbias_vrfp_locked_high,tt,0.74,V,layout\n")
    out = tmp_path / "range.toml"
    assert search_main(["locked-range", str(values), "--run", "test run", "--out", str(out)]) == 0
    assert read_locked_range(out) == {"tt": (0.19, 0.74)}
    assert search_main(["locked-range", str(tmp_path / "none.csv"), "--run", "test run", "--out", str(out)]) == 1


# REPLICA TARGET

@pytest.mark.parametrize("least, greatest", [(0.26, 0.32), (0.28, 0.34)])
def test_centred_vref_puts_both_ends_equally_inside_the_window(least, greatest):
    vref = centred_vref(0.302, least, greatest)
    scale = vref / 0.302
    assert least * scale - 0.27 == pytest.approx(0.33 - greatest * scale)


@pytest.mark.parametrize("least, greatest", [(0.0, 0.3), (0.31, 0.30)])
def test_swings_that_give_no_target_fail(least, greatest):
    with pytest.raises(SearchError, match="no replica target"):
        centred_vref(0.302, least, greatest)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_swing_extremes_take_the_least_tree_and_the_greatest_buffer_in_either_order(order):
    trees = [("mcml_and2_x1", {"ss": {"swing_y": 0.27, "swing_y_n": 0.265}, "tt": {"swing_y": 0.29, "swing_y_n": 0.29}}),
             ("mcml_xor2_x1", {"sf": {"swing_y": 0.262, "swing_y_n": 0.262}, "tt": {"swing_y": 0.28, "swing_y_n": 0.28}})]
    buffer = [("ff", {"swing_y": 0.303, "swing_y_n": 0.304}), ("sf", {"swing_y": 0.288, "swing_y_n": 0.288})]
    least, greatest = swing_extremes(dict(trees[index] for index in order), dict(buffer[index] for index in order))
    assert least == (0.262, "mcml_xor2_x1", "sf") and greatest == (0.304, "ff")
