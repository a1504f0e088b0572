import tomllib
from dataclasses import replace
from types import SimpleNamespace

import pytest

from best_tail import loop
from best_tail.bench import Corner, run_session
from best_tail.constraints import ROW_BY_NAME
from best_tail.loop import MOVES, bias_sizing_text, choose, move, segment_length
from best_tail.netlist import REFERENCE_SEGMENTS
from best_tail.search import Grid, Runner, Sizes, judge, unit_current_ua

TT = Corner("tt", "tt", 1.2, 25, "typ", {"vref": 0.295})
SIZES = Sizes(19, (0.3, 0.455), (1.34, 0.52), (1.86, 0.26))


def drawn(name, delay, power, meets, reasons=()):
    return {"name": name, "delay_ps": delay, "power_uw": power, "meets_delay": meets, "reasons": list(reasons)}


# CHOICE

@pytest.mark.parametrize("order", [0, 1])
def test_least_power_of_the_points_that_meet_the_target(order):
    points = [drawn("slow", 70, 10, True), drawn("fast", 60, 20, True), drawn("faster", 50, 5, False)]
    chosen, why = choose(points if order else points[::-1])
    assert chosen["name"] == "slow" and "least power" in why


@pytest.mark.parametrize("order", [0, 1])
def test_fastest_point_when_none_meets_the_target(order):
    points = [drawn("a", 300, 10, False), drawn("b", 250, 20, False), drawn("c", 200, 30, False, ["av 1.3 under 1.4 at ss"])]
    chosen, why = choose(points if order else points[::-1])
    assert chosen["name"] == "b" and "fastest" in why


@pytest.mark.parametrize("order", [0, 1])
def test_the_unit_that_fails_fewer_tree_rows_wins_over_a_faster_one(order):
    steady = dict(drawn("steady", 400, 14, False), tree_reasons=["mcml_latch_x1 nm of CLK 0.1 V under 0.12 V at ss"])
    quick = dict(drawn("quick", 380, 14, False), tree_reasons=["mcml_latch_x1 nm of CLK 0.1 V under 0.12 V at ss", "mcml_and2_x1 vsr_1 0.97 under 0.975 at ss"])
    chosen, why = choose([steady, quick] if order else [quick, steady])
    assert chosen["name"] == "steady" and "fastest" in why


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_miss_takes_the_least_shortfall(order):
    near = dict(drawn("near", 260, 30, False, ["nm at sf"]), shortfall=0.0002)
    far = dict(drawn("far", 250, 30, False, ["nm at sf"]), shortfall=0.016)
    chosen, _ = choose([near, far] if order else [far, near])
    assert chosen["name"] == "near"


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_miss_when_every_drawn_point_fails(order):
    points = [drawn("two", 200, 30, False, ["nm at sf", "av at sf"]), drawn("one", 250, 30, False, ["nm at sf"])]
    chosen, why = choose(points if order else points[::-1])
    assert chosen["name"] == "one" and "fewest failing rows" in why


def test_no_choice_without_a_simulated_point():
    chosen, why = choose([drawn("a", None, 30, False, ["mcml_bias cannot be drawn"])])
    assert chosen is None and "no drawn point" in why


# RE-SIZE

def test_moves_step_pair_then_load_then_current():
    grid = Grid.full()
    tails = {18: (0.3, 0.65), 19: SIZES.tail}
    assert MOVES == ("pair W", "load W", "unit current")
    assert move("pair W", SIZES, tails, grid).pair == (1.925, 0.26)
    assert move("load W", SIZES, tails, grid).load == (1.405, 0.52)
    lower = move("unit current", SIZES, tails, grid)
    assert lower.step == 18 and lower.tail == (0.3, 0.65)


@pytest.mark.parametrize("kept_steps, start, target", [
    ((16, 18, 19), 19, 18),
    ((16, 18, 19), 18, 16),  # 17 has a tail but the trees stage did not keep its unit
    ((16, 18, 19), 16, 18),  # nothing kept lies below, so the move goes up to the nearest kept unit
    ((19, 17, 16), 18, 17),
    ((19,), 19, None),
])
def test_a_move_of_the_current_goes_only_to_a_kept_unit(kept_steps, start, target):
    tails = {step: (0.3, 0.26) for step in range(15, 21)}
    sizes = Sizes(start, tails[start], (0.69, 0.65), (1.08, 0.26))
    kept = {loop.unit_key(Sizes(step, tails[step], sizes.load, (None, None))) for step in kept_steps}
    moved = move("unit current", sizes, tails, Grid.full(), kept=kept)
    assert (moved.step if moved else None) == target


def test_moves_skip_widths_that_cannot_be_drawn():
    # Two fingers need W on a 10 nm grid, so one 65 nm step is not drawable
    even = lambda sizes: all(round(size[0] * 1000) % 10 == 0 for size in (sizes.pair, sizes.load))
    assert move("pair W", SIZES, {}, Grid.full(), even).pair == (1.99, 0.26)
    assert move("load W", SIZES, {}, Grid.full(), even).load == (1.47, 0.52)


def test_no_move_past_the_grid():
    top = Sizes(18, (0.3, 0.65), (1.99, 0.52), (1.99, 0.26))
    assert [move(kind, top, {}, Grid.full()) for kind in MOVES] == [None, None, None]


# BIAS SIZING

def test_bias_sizing_follows_the_pair_and_the_segment(root):
    with open(root / "cells" / "mcml_bias" / "sizing.toml", "rb") as handle:
        sizing = tomllib.load(handle)
    written = tomllib.loads(bias_sizing_text(sizing, SIZES, 1.5))
    assert written["pair"] == {"w_um": 1.86, "l_um": 0.26}
    assert written["segment"] == {"w_um": sizing["segment"]["w_um"], "l_um": 1.5}
    assert written["ota_pair"] == sizing["ota_pair"]


def test_segment_length_sets_the_unit_current(tmp_path):
    # Second simulation: the string of segments at the computed length, with vref across it
    step = 19
    length = segment_length(Runner(tmp_path / "fit", 1, log=lambda text: None), TT, unit_current_ua(step), 0.295, 0.5)
    deck = tmp_path / "string.sp"
    segments = "".join(f"x{n} n{n} n{n + 1} 0 rppd w=0.5u l={length}u\n" for n in range(REFERENCE_SEGMENTS))
    deck.write_text(
        "reference string\n" + f"vref n0 0 0.295\n" + segments.replace(f"n{REFERENCE_SEGMENTS} ", "0 ")
        + ".control\nop\nlet i_ref = abs(i(vref))\nprint i_ref\n.endc\n.end\n"
    )
    current = run_session(deck, TT, [{}], [], ["i_ref"], tmp_path / "check").figures[0]["i_ref"]
    # The length is rounded to the 5 nm grid, about 0.3 % of R at 1.5 um
    assert current == pytest.approx(unit_current_ua(step) * 1e-6, rel=0.005)


class LinearSegments:
    """Runner whose rppd segment is 100 ohm of heads and 2000 ohm/um of body, run by run."""

    def __init__(self):
        self.runs = 0

    def run(self, name, deck, points, corners, includes, figures):
        self.runs += 1
        return {corner: [{"r_segment": 100 + 2000 * float(point["l_segment"].rstrip("u"))} for point in values]
                for corner, values in points.items()}


def test_segment_length_is_simulated_once_a_step(tmp_path, monkeypatch):
    calls = []
    real = loop.segment_length

    def counted(*args):
        calls.append(args[2])
        return real(*args)

    monkeypatch.setattr(loop, "segment_length", counted)
    runner = LinearSegments()
    layout = loop.Layout(SimpleNamespace(tran_corners=[TT]), runner, None, tmp_path, False)

    def by_hand(step):
        # the swing resistor's segments carry IREF = 0.295 V / R; L on the 5 nm grid
        needed = 0.295 / (unit_current_ua(step) * 1e-6) / REFERENCE_SEGMENTS
        return round(round((needed - 100) / 2000 / 0.005) * 0.005, 3)

    first = layout.segment(19)
    assert first == pytest.approx(by_hand(19)) and first > 0
    assert layout.segment(19) == first
    assert (len(calls), runner.runs) == (1, 1)
    assert layout.segment(18) == pytest.approx(by_hand(18))
    assert layout.segment(19) == first
    assert calls == [unit_current_ua(19), unit_current_ua(18)]
    assert runner.runs == 2


@pytest.mark.parametrize("flags, code", [(["--study"], 0), ([], 1), (["--study", "--write"], 1)])
def test_a_study_without_a_chosen_point_still_ends_cleanly(monkeypatch, tmp_path, flags, code):
    summary = {"counts": {}, "times": {}, "seconds": 0.0, "chosen": None, "why": "no drawn point was simulated", "rows": [], "layout": None}
    monkeypatch.setattr(loop, "run", lambda *args: summary)
    table = tmp_path / "table.csv"
    assert loop.main(["mcml_buf_x1", "--supply", "0.7", "--out", str(tmp_path / "out"), "--table", str(table), *flags]) == code
    assert table.read_text().startswith("# Written by python -m best_tail.loop mcml_buf_x1 --supply 0.7")


# T_REQUIRED

@pytest.mark.parametrize("case, meets", [("at_limit", True), ("tt_past", False), ("ss_past", False), ("no_delay", False)])
def test_delay_at_t_required_meets_it(cases, case, meets):
    from best_tail.search import meets_required

    with open(cases / "loop_delay_at_limit.toml", "rb") as handle:
        figures = tomllib.load(handle)[case]
    assert meets_required(figures) is meets
    assert meets_required(dict(reversed(list(figures.items())))) is meets


# BIAS BENCH IN THE LAYOUT STAGE

BIAS_OUTPUT = "vrfn = 0.53\nvrfp = 0.47\nreplica_swing = 0.296\nphase_margin_deg = 71.4\nsettle_step_ns = 93.5\n"


def bias_reasons(text):
    figures = loop.bias_figures(text, "test")
    rows = [replace(ROW_BY_NAME[name], corners=("tt",)) for name in loop.BIAS_ROWS]
    return judge({"tt": figures}, rows)


def test_bias_figures_are_read_and_judged():
    figures = loop.bias_figures(BIAS_OUTPUT, "test")
    assert figures["replica_swing"] == pytest.approx(0.296) and figures["phase_margin_deg"] == pytest.approx(71.4)
    assert bias_reasons(BIAS_OUTPUT) == []


@pytest.mark.parametrize("old, new, row", [
    ("phase_margin_deg = 71.4", "phase_margin_deg = 59.9", "bias_phase_margin"),
    ("phase_margin_deg = 71.4", "phase_margin_deg = 60.0", None),
    ("replica_swing = 0.296", "replica_swing = 0.2699", "bias_replica_swing"),
    ("replica_swing = 0.296", "replica_swing = 0.3301", "bias_replica_swing"),
    ("phase_margin_deg = 71.4", "phase_margin_deg_defined = 0", "bias_phase_margin"),
])
def test_a_bias_just_past_its_rows_fails_the_point(old, new, row):
    found = bias_reasons(BIAS_OUTPUT.replace(old, new))
    assert [reason.split()[0] for reason in found] == ([row] if row else [])


@pytest.mark.parametrize("text, message", [
    (BIAS_OUTPUT.replace("71.4", "abc"), "garbled line 'phase_margin_deg = abc'"),
    (BIAS_OUTPUT.replace("replica_swing = 0.296\n", ""), "no replica_swing"),
    ("", "no replica_swing"),
    (BIAS_OUTPUT + "a line\n", "garbled line 'a line'"),
])
def test_garbled_or_missing_bias_output_fails(text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.bias_figures(text, "test")
