import dataclasses
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from best_tail import search, trees
from best_tail.bench import run_session
from best_tail.constraints import ROW_BY_NAME, check
from best_tail.search import Grid, Runner, Search, SearchError, Sizes, SupplyPoint, nearest_misses, spec_corners, tree_reasons
from best_tail.trees import TREES, TreeError, derive, read_raw

AND2 = TREES["mcml_and2_x1"]


def case_unit(name):
    table = tomllib.loads((search.ROOT / "tests" / "cases" / name).read_text())
    return Sizes(table["step"], tuple(table["tail"]), tuple(table["load"]), tuple(table["pair"]))


TODAY = case_unit("unit_buffer_alone.toml")


def raw_case(cases, **changes):
    raw = read_raw(cases / "tree_and2_tt.txt", AND2)
    raw.update(changes)
    return raw


def judged(figures, *names):
    rows = [dataclasses.replace(ROW_BY_NAME[name], corners=("tt",)) for name in names]
    return check({"tt": figures}, rows)


# COMMITTED DECKS

@pytest.mark.parametrize("cell", sorted(TREES))
def test_committed_deck_is_the_generated_one(root, cell):
    path = root / "benches" / f"{cell}_dc.sp"
    assert path.read_text() == trees.deck_text(TREES[cell], f"python -m best_tail.trees deck {cell} --out benches/{cell}_dc.sp", trees.committed_sizes(cell, root))


@pytest.mark.parametrize("cell", ["mcml_and2_x1", "mcml_xor2_x1"])
@pytest.mark.parametrize("kind, writer", [("tran", trees.tran_deck_text), ("supply", trees.supply_deck_text), ("chain", trees.chain_deck_text)])
def test_committed_decks_of_the_drawn_trees_are_the_generated_ones(root, cell, kind, writer):
    path = root / "benches" / f"{cell}_{kind}.sp"
    assert path.read_text() == writer(TREES[cell], f"python -m best_tail.trees {kind} {cell} --out benches/{cell}_{kind}.sp", trees.committed_sizes(cell, root))


def test_every_tree_device_is_in_the_cell_table():
    from best_tail.netlist import DEVICES

    for cell, tree in TREES.items():
        assert list(tree.devices) == DEVICES[cell]
        for name in trees._pair_devices(tree):
            assert any(device[0] == name for device in tree.devices)


# FIGURES FROM ONE RUN

# tree_and2_tt.txt holds the figure lines of one run of the AND2 deck at tt, at the buffer's unit
# with 1.99/0.26 um pairs, written by simulate_tree below

def test_a_run_at_tt_gives_every_row(cases):
    figures = derive(AND2, raw_case(cases))
    assert figures["logic_errors"] == 0
    assert 0.27 < figures["swing_y"] <= figures["swing_y_max"] < 0.33
    assert figures["av"] == min(figures["av_a"], figures["av_b"])
    assert figures["nm"] == min(figures["nm_a"], figures["nm_b"])
    assert figures["vsr_1_vector"] == 3 and figures["vsr_2_vector"] == 3
    assert judged(figures, "swing_y", "swing_y_n", "swing_y_max", "swing_y_n_max", "av", "nm", "cmrr", "vsr_1", "vsr_2", "vsr").passed


@pytest.mark.parametrize("off, passed", [(0.2499e-6, True), (0.2501e-6, False)])
def test_lower_level_just_inside_and_just_past_its_limit(cases, off, passed):
    # 10 uA of tail current: 0.2499 uA OFF gives 0.97501 and 0.2501 uA gives 0.97499
    figures = derive(AND2, raw_case(cases, tail_2=10e-6, off_lower_2=off))
    assert figures["vsr_1_vector"] == 2
    assert figures["i_on_1"] / figures["i_tail_1"] == pytest.approx(1 - off / 10e-6)
    assert judged(figures, "vsr_1").passed == passed


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.2e-6), (0.2e-6, 0.3e-6)])
def test_the_worst_vector_is_taken_in_either_order(cases, first, second):
    figures = derive(AND2, raw_case(cases, tail_1=10e-6, off_lower_1=first, tail_3=10e-6, off_lower_3=second))
    assert figures["vsr_1_vector"] == (1 if first > second else 3)
    assert figures["i_off_1"] == 0.3e-6


@pytest.mark.parametrize("low_first", [True, False])
def test_swing_takes_the_lowest_high_and_the_highest_low(cases, low_first):
    # Y is low at vectors 0, 1 and 2 and high at 3
    lows = (0.90, 0.93) if low_first else (0.93, 0.90)
    figures = derive(AND2, raw_case(cases, out_y_0=lows[0], out_y_1=lows[1], out_y_2=0.91, out_y_3=1.19))
    assert figures["swing_y"] == pytest.approx(1.19 - 0.93)
    assert figures["swing_y_max"] == pytest.approx(1.19 - 0.90)


def test_an_output_that_does_not_follow_its_function_is_a_logic_error(cases):
    raw = raw_case(cases)
    raw["out_y_3"], raw["out_y_n_3"] = raw["out_y_n_3"], raw["out_y_3"]
    figures = derive(AND2, raw)
    assert figures["logic_errors"] == 1
    assert "mcml_and2_x1 logic: 1 vectors with the wrong output at tt" in tree_reasons(AND2, {"tt": figures})


def test_a_gain_curve_with_no_unity_gain_point_has_no_noise_margin(cases):
    figures = derive(AND2, raw_case(cases, vug_pos_b=None, vug_neg_b=None))
    assert figures["nm_b"] is None and figures["nm"] is None
    assert any(reason.startswith("mcml_and2_x1 nm of B") and "no unity-gain point" in reason for reason in tree_reasons(AND2, {"tt": figures}))


@pytest.mark.parametrize("true_gain, complement_gain", [(0.02, 0.05), (0.05, 0.02)])
def test_the_rejection_divides_by_the_larger_common_mode_gain_of_the_two_outputs(cases, true_gain, complement_gain):
    figures = derive(AND2, raw_case(cases, av_a=1.5, acm_a=true_gain, acm_a_n=complement_gain))
    assert figures["cmrr_a"] == pytest.approx(1.5 / 0.05)


def test_a_missing_common_mode_gain_of_the_complement_fails(cases):
    raw = raw_case(cases)
    del raw["acm_b_n"]
    with pytest.raises(TreeError, match="acm_b_n is missing"):
        derive(AND2, raw)


def test_the_noise_margin_takes_the_drivers_swing_less_the_larger_point(cases):
    figures = derive(AND2, raw_case(cases, vug_pos_a=0.10, vug_neg_a=-0.16))
    assert figures["nm_a"] == pytest.approx(figures["driver_swing_a"] - 0.16)


def test_the_balanced_sweep_reaches_every_point_that_could_pass(root):
    swing, margin = ROW_BY_NAME["swing_y"], ROW_BY_NAME["nm"]
    assert trees.BALANCED_SWEEP_V >= swing.high - margin.low
    for cell in TREES:
        text = trees.deck_text(TREES[cell], "test", trees.committed_sizes(cell))
        plain = [line for line in text.splitlines() if line.startswith("dc vid_")]
        assert plain and all(line.endswith(f"{-trees.BALANCED_SWEEP_V:g} {trees.BALANCED_SWEEP_V:g} 2m") for line in plain)
    assert f"dc vid {-trees.BALANCED_SWEEP_V:g} {trees.BALANCED_SWEEP_V:g} 2m" in (root / "benches" / "mcml_buf_x1_dc.sp").read_text()


def _instances(text, cell):
    return {fields[0]: fields[1:-5] for fields in (line.split() for line in text.splitlines()) if fields and fields[0].startswith("x") and fields[-1] == cell}


@pytest.mark.parametrize("cell", sorted(TREES))
def test_every_input_of_the_cell_under_test_comes_through_two_cells_of_its_kind(cell):
    tree = TREES[cell]
    instances = _instances(trees.deck_text(tree, "test", trees.committed_sizes(cell)), cell)
    count = len(tree.ports) - 4
    passing = tree.ports.index(tree.driver[0])
    makers = {tuple(nets[count - 2:count]): name for name, nets in instances.items()}
    dut = instances["xdut"]
    for index, pin in enumerate(tree.ports[:count - 2]):
        if pin.endswith("_N"):
            continue
        second = makers[tuple(dut[index:index + 2])]
        first = makers[tuple(instances[second][passing:passing + 2])]
        assert instances[first][passing:passing + 2] == [f"in_{pin.lower()}", f"in_{pin.lower()}_n"]


# GARBLED AND MISSING INPUT

def test_a_missing_figure_fails(cases):
    raw = raw_case(cases)
    del raw["off_lower_2"]
    with pytest.raises(TreeError, match="off_lower_2 is missing"):
        derive(AND2, raw)


def test_a_garbled_line_fails(cases, tmp_path):
    path = tmp_path / "run.log"
    path.write_text((cases / "tree_and2_tt.txt").read_text().replace("tail_2 = 1.127300e-05", "tail_2 = 1.12O300e-05"))
    with pytest.raises(TreeError, match="garbled line"):
        read_raw(path, AND2)


def test_a_figure_printed_twice_fails(cases, tmp_path):
    path = tmp_path / "run.log"
    text = (cases / "tree_and2_tt.txt").read_text()
    path.write_text(text + "tail_0 = 1.1e-05\n")
    with pytest.raises(TreeError, match="tail_0 is printed twice"):
        read_raw(path, AND2)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(TreeError, match="cannot read"):
        read_raw(tmp_path / "run.log", AND2)
    assert trees.main(["derive", "mcml_and2_x1", str(tmp_path / "run.log")]) == 1


def test_a_tail_that_carries_nothing_fails(cases):
    with pytest.raises(TreeError, match="vector 1 has no tail current"):
        derive(AND2, raw_case(cases, tail_1=0.0))


# REASONS AND THE NEAREST MISS

def fake_figures(cases, **changes):
    return derive(AND2, raw_case(cases, **changes))


def test_reasons_name_the_cell_row_input_and_corner(cases):
    # Y_N's common-mode gain lowered with the gain, so that the rejection still passes
    failing = fake_figures(cases, av_a=1.3, acm_a_n=0.03)
    reasons = tree_reasons(AND2, {"tt": fake_figures(cases), "ss": failing})
    assert reasons == ["mcml_and2_x1 av of A 1.3 under 1.4 at ss"]


def test_ff_hot_judges_the_margins_and_not_the_swing_or_gain(cases):
    # Av and VSR of the lower level fail at ff_hot, where only NM, CMRR and VSR are judged
    failing = fake_figures(cases, av_a=1.3, acm_a_n=0.03, tail_3=10e-6, off_lower_3=0.3e-6)
    assert tree_reasons(AND2, {"tt": fake_figures(cases), "ff_hot": failing}) == ["mcml_and2_x1 vsr_1 0.97 under 0.975 at ff_hot"]
    assert tree_reasons(AND2, {"tt": fake_figures(cases), "ss": failing}) == ["mcml_and2_x1 av of A 1.3 under 1.4 at ss", "mcml_and2_x1 vsr_1 0.97 under 0.975 at ss"]


@pytest.mark.parametrize("off, passed", [(0.2499e-6, True), (0.2501e-6, False)])
def test_lower_level_at_ff_hot_just_inside_and_just_past_its_limit(cases, off, passed):
    figures = fake_figures(cases, tail_2=10e-6, off_lower_2=off)
    assert (tree_reasons(AND2, {"ff_hot": figures}) == []) == passed


@pytest.mark.parametrize("order", [("mcml_and2_x1", "mcml_xor2_x1"), ("mcml_xor2_x1", "mcml_and2_x1")])
def test_two_trees_that_bind_at_different_corners_both_drop_the_unit(cases, order):
    # AND2 fails Av at ss and XOR2 fails VSR at sf; the XOR2's figures are the AND2 case's, which
    # share every name but the tree's own
    passing = fake_figures(cases)
    bound = {
        "mcml_and2_x1": {"tt": passing, "ss": fake_figures(cases, av_a=1.3, acm_a_n=0.03), "sf": passing},
        "mcml_xor2_x1": {"tt": passing, "ss": passing, "sf": fake_figures(cases, tail_3=10e-6, off_lower_3=0.3e-6)},
    }
    reasons = [reason for cell in order for reason in tree_reasons(dataclasses.replace(AND2, cell=cell), bound[cell])]
    assert sorted(reasons) == ["mcml_and2_x1 av of A 1.3 under 1.4 at ss", "mcml_xor2_x1 vsr_1 0.97 under 0.975 at sf"]


@pytest.mark.parametrize("swap", [False, True])
def test_the_nearest_miss_fails_fewest_rows_then_least_shortfall(swap):
    one = {"sizes": "one", "tree_reasons": ["a"], "tree_shortfall": 0.02}
    two = {"sizes": "two", "tree_reasons": ["a", "b"], "tree_shortfall": 0.001}
    three = {"sizes": "three", "tree_reasons": ["c"], "tree_shortfall": 0.01}
    records = [one, two, three][::-1] if swap else [one, two, three]
    assert nearest_misses(records) == [three]


# SIMULATED CASES

# The copies are read against the devices themselves, which only the schematic can probe: at
# vector 3 of the AND2 (A and B high) MBN is the OFF lower device and MAN the OFF upper one
PROBE = """
* DEVICE PROBES
alter vvec dc = 3
op
let probe_tail = @n.xdut.xmt.nsg13_lv_nmos[ids]
let probe_off_lower = @n.xdut.xmbn.nsg13_lv_nmos[ids]
let probe_off_upper = @n.xdut.xman.nsg13_lv_nmos[ids]
print probe_tail probe_off_lower probe_off_upper
.endc"""
PROBE_FIGURES = ["probe_tail", "probe_off_lower", "probe_off_upper"]


def tree_point_at(corner, sizes, folder, tree, widths=None):
    """The sizing loop's DC point of a tree at the unit: the unit's devices and the widest pairs of the grid, or the widths given."""
    template = search.Template()
    try:
        fit, _ = template.fit(sizes)
        finder = Search(SupplyPoint("1.2", (corner,), (corner,), False), Grid.smoke(), Runner(folder, 1, log=lambda text: None), {}, template)
        widths = widths or {level: search.TREE_PAIR_UM[0] for level in trees.widest(tree)}
        levels = {level: (width, finder._fingers("pair", width, search.TREE_PAIR_UM[1])) for level, width in widths.items()}
        point = finder.point_of(sizes, fit)
    finally:
        template.close()
    return search.tree_point(point, tree, levels)


def simulate_tree(tree, corner, sizes, folder, probe=False, widths=None, block=None, block_figures=()):
    """The tree's DC deck on the parametric netlist, with PROBE or another control block appended."""
    if probe:
        block, block_figures = PROBE, PROBE_FIGURES
    deck = folder / f"{tree.cell}_dc.sp"
    text = trees.deck_text(tree, "tests/test_trees.py")
    deck.write_text(text.replace("\n.endc", block) if block else text)
    netlist = folder / "netlist.spice"
    netlist.write_text(search.parametric_netlist() + trees.parametric_subcircuit(tree))
    figures = trees.raw_figures(tree) + list(block_figures)
    session = run_session(deck, corner, [tree_point_at(corner, sizes, folder, tree, widths)], [netlist], figures, folder / "run")
    raw = session.figures[0]
    return {**derive(tree, raw, f"{tree.cell} at {corner.name}"), **{name: raw[name] for name in block_figures}, "raw": raw}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    corners = spec_corners()
    plain = tomllib.loads((search.ROOT / "tests" / "cases" / "tree_plain_and2.toml").read_text())
    plain_tree = dataclasses.replace(AND2, cell=plain["cell"], devices=tuple(tuple(device) for device in plain["devices"]))
    jobs = {
        "and2_ss": (AND2, corners["ss"]),
        "plain_tt": (plain_tree, corners["tt"]),
        "and2_tt": (AND2, corners["tt"]),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate_tree, tree, corner, TODAY, tmp_path_factory.mktemp(name), name == "and2_ss") for name, (tree, corner) in jobs.items()}
    return {name: (jobs[name][0], future.result()) for name, future in futures.items()}


def test_the_search_drops_todays_unit_for_the_lower_level_of_the_and2_at_ss(tmp_path):
    corner = spec_corners()["ss"]
    template = search.Template()
    try:
        finder = Search(SupplyPoint("1.2", (corner,), (corner,), False), Grid.smoke(), Runner(tmp_path, 2, log=lambda text: None), {}, template)
        assert finder.tree_stage([{"sizes": TODAY, "reasons": []}]) == []
    finally:
        template.close()
    (row,) = finder.rows
    assert row["stage"] == "trees" and row["current_ua"] == pytest.approx(11.3137, abs=1e-4)
    reasons = row["reason"].split("; ")
    assert any(reason.startswith("mcml_and2_x1 vsr_1 ") and reason.endswith(" under 0.975 at ss") for reason in reasons), reasons


def test_the_plain_and2_fails_the_noise_margin_of_b_at_tt(simulated):
    tree, figures = simulated["plain_tt"]
    reasons = tree_reasons(tree, {"tt": figures})
    assert any(reason.startswith("mcml_plain_and2 nm of B ") for reason in reasons), reasons
    assert figures["nm_a"] >= 0.12


def test_the_balanced_and2_meets_the_noise_margin_of_b_at_tt(simulated):
    _, figures = simulated["and2_tt"]
    assert figures["nm_b"] >= 0.12 and figures["nm_a"] >= 0.12


def test_off_copies_read_the_off_devices(simulated):
    _, figures = simulated["and2_ss"]
    raw = figures["raw"]
    assert raw["tail_3"] == pytest.approx(figures["probe_tail"], rel=0.01)
    assert raw["off_lower_3"] == pytest.approx(figures["probe_off_lower"], rel=0.01)
    assert raw["off_upper_3"] == pytest.approx(figures["probe_off_upper"], rel=0.01)
    assert raw["off_upper_3"] < raw["off_lower_3"] < 0.05 * raw["tail_3"]


def test_the_stacked_branch_swings_its_current_times_the_load(simulated, cases, tmp_path):
    # At tt, Y falls through MB and MAN at vector 1 (A low, B high) and stands high at vector 3. Y's load carries the
    # tail less MA's leakage low (MBN leaks into Y through MON), and the leakage of MAN and of MBN high.
    # The load alone, with its gate at the run's VRFP, must drop by the difference.
    _, figures = simulated["and2_tt"]
    raw = figures["raw"]
    on = raw["tail_1"] - raw["off_upper_1"]
    off = raw["off_lower_3"] + raw["off_upper_3"]
    point = {"v_gate": figures["vrfp_bias"], "w_load": f"{TODAY.load[0]}u", "l_load": f"{TODAY.load[1]}u", "ng_load": 2, "i_on": on, "i_off": off}
    session = run_session(cases / "hand_load_drop.sp", spec_corners()["tt"], [point], [], ["drop_difference"], tmp_path)
    swing = raw["out_y_3"] - raw["out_y_1"]
    assert swing == pytest.approx(session.figures[0]["drop_difference"], rel=0.02)


# The AC common-mode gains against the slope of a DC sweep of the common mode on input A's balanced
# copy, 2 mV each side of the drivers' mid-swing (10 mV each side reads 8 % high, as the gain bends)
COMMON_MODE = """
* COMMON-MODE GAINS FROM A DC SWEEP
let cm_low = $mid_a_value - 0.002
let cm_high = $mid_a_value + 0.002
set cm_low_value = "$&cm_low"
set cm_high_value = "$&cm_high"
alter vid_a dc = 0
dc vcm_a $cm_low_value $cm_high_value 0.002
let dc_acm_a = abs(v(bal_a_y)[2] - v(bal_a_y)[0])/(2*0.002)
let dc_acm_a_n = abs(v(bal_a_y_n)[2] - v(bal_a_y_n)[0])/(2*0.002)
print dc_acm_a dc_acm_a_n
.endc"""


def test_the_common_mode_gains_of_both_outputs_agree_with_a_dc_sweep(tmp_path):
    raw = simulate_tree(AND2, spec_corners()["tt"], TODAY, tmp_path, block=COMMON_MODE, block_figures=("dc_acm_a", "dc_acm_a_n"))["raw"]
    # Y_N's gain on A is about twice Y's here, so a swapped output fails
    assert raw["acm_a_n"] > 1.5 * raw["acm_a"]
    assert raw["acm_a"] == pytest.approx(raw["dc_acm_a"], rel=0.05)
    assert raw["acm_a_n"] == pytest.approx(raw["dc_acm_a_n"], rel=0.05)


# CHAIN AND SHARED RAILS

def test_committed_shared_deck_is_the_generated_one(root):
    cells = ["mcml_buf_x1", "mcml_and2_x1", "mcml_xor2_x1"]
    assert (root / "benches" / "mcml_shared_rails.sp").read_text() == trees.shared_deck_text(
        cells, "python -m best_tail.trees shared mcml_buf_x1 mcml_and2_x1 mcml_xor2_x1 --out benches/mcml_shared_rails.sp")
    limits = (root / "signoff" / "mcml.limits.toml").read_text()
    assert "derive-shared mcml_buf_x1 mcml_and2_x1 mcml_xor2_x1\"" in limits


def chain_raw(delays, swings):
    raw = {}
    for stage in range(trees.CHAIN_STAGES + 1):
        raw[f"low_{stage}"], raw[f"high_{stage}"] = 0.9, 0.9 + (swings[stage - 1] if stage else 0.3)
        if stage:
            raw[f"delay_{stage}_rise_ps"], raw[f"delay_{stage}_fall_ps"] = delays[stage - 1], delays[stage - 1]
    return raw


@pytest.mark.parametrize("delays", [(200, 210, 220, 500), (220, 210, 200, 500)])
def test_the_chain_spread_leaves_out_the_loaded_last_stage_in_either_order(delays):
    figures = trees.derive_chain(AND2, chain_raw(delays, (0.29, 0.28, 0.275, 0.274)))
    assert figures["chain_delay_spread"] == pytest.approx(1.1) and figures["chain_delay_ps"] == 220
    assert figures["chain_swing"] == pytest.approx(0.274)


def test_a_chain_stage_that_never_switches_has_no_delay():
    raw = chain_raw((200, 210, 220, 500), (0.29, 0.28, 0.275, 0.274))
    raw["delay_2_rise_ps"] = None
    figures = trees.derive_chain(AND2, raw)
    assert figures["chain_delay_spread"] is None and figures["chain_delay_spread_defined"] == 0


def shared_raw(buffer_low, and2_low):
    raw = {"mcml_buf_x1_y_0": buffer_low, "mcml_buf_x1_y_n_0": 1.2, "mcml_buf_x1_y_1": 1.2, "mcml_buf_x1_y_n_1": buffer_low}
    for index, low in enumerate(and2_low):
        high_y = index == 3
        raw[f"mcml_and2_x1_y_{index}"], raw[f"mcml_and2_x1_y_n_{index}"] = (1.19, low) if high_y else (low, 1.19)
    return raw


@pytest.mark.parametrize("lows", [(0.92, 0.90, 0.91, 0.93), (0.93, 0.91, 0.90, 0.92)])
def test_the_shared_rails_take_each_cells_worst_state_in_either_order(lows):
    figures = trees.derive_shared(["mcml_buf_x1", "mcml_and2_x1"], shared_raw(0.9, lows))
    assert figures["mcml_and2_x1_swing_min"] == pytest.approx(1.19 - 0.93)
    assert figures["mcml_and2_x1_swing_max"] == pytest.approx(1.19 - 0.90)
    assert figures["shared_swing_min"] == pytest.approx(0.26) and figures["shared_swing_max"] == pytest.approx(0.30)


def test_a_shared_cell_that_fails_its_function_fails():
    raw = shared_raw(0.9, (0.92, 0.90, 0.91, 0.93))
    raw["mcml_buf_x1_y_1"] = 0.9
    with pytest.raises(TreeError, match="mcml_buf_x1 does not do its function in state 1"):
        trees.derive_shared(["mcml_buf_x1", "mcml_and2_x1"], raw)


# DR-3: THE CHAIN'S SWING AGAINST (2f - 1)^2 x I x R, COMPUTED FROM ITS PROBED CURRENTS

XOR2 = TREES["mcml_xor2_x1"]
CHAIN_DEVICES = {"tail": "xmt", "mb": "xmb", "mbn": "xmbn", "ma1": "xma1", "man1": "xman1", "ma0": "xma0", "man0": "xman0"}


def test_the_xor2_chain_swings_its_steered_current_through_the_load(root, cases, tmp_path):
    # Stage 3 of the XOR2 chain, driven by stage 2 and driving stage 4, on the schematic netlist at the
    # committed pair sizes and today's unit, at ss, in the state before the first edge: A low and B
    # held low, so the tail current flows through MBN and MAN0 into Y, which is low. The lower level
    # steers f1 of the tail I and the upper level f2 of that, so Y's load carries
    # I (f1 f2 + (1 - f1)(1 - f2)) and Y_N's the rest, a difference of (2 f1 - 1)(2 f2 - 1) I.
    # The load alone, with its gate at the run's VRFP, must drop by the swing at those two currents.
    corner = spec_corners()["ss"]
    text = trees.chain_deck_text(XOR2, "tests/test_trees.py", trees.committed_sizes(XOR2.cell, root))
    probes = ["op"] + [f"let i_{key} = @n.xstage3.{device}.nsg13_lv_nmos[ids]" for key, device in CHAIN_DEVICES.items()]
    probes += ["let v_y = v(out3)", "let v_y_n = v(out3_n)", "let v_gate = v(vrfp)"]
    names = [f"i_{key}" for key in CHAIN_DEVICES] + ["v_y", "v_y_n", "v_gate"]
    deck = tmp_path / "chain_op.sp"
    deck.write_text(text[:text.index(".control")] + ".control\n" + "\n".join(probes + ["print " + " ".join(names)]) + "\n.endc\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(search.parametric_netlist() + trees.parametric_subcircuit(XOR2))
    found = run_session(deck, corner, [tree_point_at(corner, TODAY, tmp_path, XOR2)], [netlist], names, tmp_path / "chain").figures[0]

    tail = found["i_tail"]
    f1 = found["i_mbn"] / tail
    f2 = found["i_man0"] / found["i_mbn"]
    assert 0.95 < f1 < 1 and 0.95 < f2 < 1 and found["v_y"] < found["v_y_n"]
    into_y, into_y_n = found["i_man0"] + found["i_ma1"], found["i_ma0"] + found["i_man1"]
    assert into_y - into_y_n == pytest.approx((2 * f1 - 1) * (2 * f2 - 1) * tail, rel=0.005)

    on = tail * (f1 * f2 + (1 - f1) * (1 - f2))
    point = {"v_gate": found["v_gate"], "w_load": f"{TODAY.load[0]}u", "l_load": f"{TODAY.load[1]}u", "ng_load": 2, "i_on": on, "i_off": tail - on}
    session = run_session(cases / "hand_load_drop.sp", corner, [point], [], ["drop_difference"], tmp_path / "load")
    assert found["v_y_n"] - found["v_y"] == pytest.approx(session.figures[0]["drop_difference"], rel=0.02)


# TRANSIENT FIGURES

@pytest.mark.parametrize("case", ["b_larger", "a_larger"])
def test_ssr_is_the_largest_ratio_of_any_input(cases, case):
    with open(cases / "trees_tran_unequal_ssr.toml", "rb") as handle:
        raw = tomllib.load(handle)[case]
    figures = trees.derive_tran(TREES["mcml_and2_x1"], raw)
    assert figures["ssr"] == pytest.approx(900 / 555)
    assert figures["delay_ps"] == pytest.approx(560)


# LATCH HOLD PAIR

LATCH = TREES["mcml_latch_x1"]


@pytest.fixture(scope="module")
def latches(tmp_path_factory):
    widths = tomllib.loads((search.ROOT / "tests" / "cases" / "tree_latch_hold_widths.toml").read_text())
    corner = spec_corners()["ss"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate_tree, LATCH, corner, TODAY, tmp_path_factory.mktemp(name), False, widths[name]) for name in widths}
    return {name: future.result() for name, future in futures.items()}


def test_a_latch_whose_hold_pair_is_narrower_than_its_d_pair_fails_the_clk_margin(latches):
    assert latches["weak_hold"]["nm_clk"] < 0.12
    reasons = tree_reasons(LATCH, {"ss": latches["weak_hold"]})
    assert any(reason.startswith("mcml_latch_x1 nm of CLK ") for reason in reasons), reasons


def test_a_stronger_hold_pair_widens_the_clk_margin(latches):
    assert latches["strong_hold"]["nm_clk"] > latches["weak_hold"]["nm_clk"]


@pytest.mark.parametrize("ratio, width", [(1.0, 1.99), (1.25, 1.47), (1.5, 1.21), (2.0, 0.95)])
def test_hold_variants_keep_the_hold_pair_and_narrow_the_d_pair(ratio, width):
    # the pair's two fingers draw only the widths an even number of grid steps above 0.3 um
    drawable = [width for index, width in enumerate(search.WIDTHS_UM) if index % 2 == 0]
    variants = dict(search.hold_variants(LATCH, drawable))
    (found,) = [widths for judged, widths in variants.items() if judged == pytest.approx(search.TREE_PAIR_UM[0] / width, rel=1e-3)]
    assert found == {"upper": width, "lower": 1.99, "hold": 1.99}
    assert search.hold_variants(AND2, drawable) == [(None, {"upper": 1.99, "lower": 1.99})]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_best_variant_has_the_fewest_failing_rows_in_either_order(latches, order):
    weak, strong = ({"ss": latches[name]} for name in ("weak_hold", "strong_hold"))
    entries = [(0.477, weak, tree_reasons(LATCH, weak)), (2.095, strong, tree_reasons(LATCH, strong))]
    assert len(entries[0][2]) > len(entries[1][2])
    assert search.best_variant([entries[index] for index in order])[0] == 2.095


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_of_two_variants_failing_alike_the_least_shortfall_is_best_in_either_order(latches, order):
    figures = latches["strong_hold"]
    near, far = {"ss": dict(figures, nm=0.118)}, {"ss": dict(figures, nm=0.10)}
    entries = [(1.25, near, ["one row"]), (2.0, far, ["one row"])]
    assert search.best_variant([entries[index] for index in order])[0] == 1.25


@pytest.mark.parametrize("swap", [False, True])
def test_the_nearest_miss_first_passed_the_most_trees(swap):
    # a unit that failed the first tree was judged on it alone, so one that got further goes first
    early = {"sizes": "early", "tree_reasons": ["a"], "tree_shortfall": 0.001, "trees_passed": 0}
    late = {"sizes": "late", "tree_reasons": ["a", "b"], "tree_shortfall": 0.05, "trees_passed": 3}
    records = [early, late][::-1] if swap else [early, late]
    assert nearest_misses(records) == [late]
