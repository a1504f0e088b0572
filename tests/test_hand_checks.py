import importlib.util
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from best_tail.bench import BenchError, Corner, run_session
from best_tail.sticks import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
TOLERANCE = 0.2  # loose enough for the hand models, tight enough to catch a factor of 2

# KIT CELL IN THE TYPICAL LIBERTY
# sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_buf_1: pin A, and the tables at the first input slew
# (18.6 ps) and the first two loads, between which a fan-out of four falls
LIBERTY_INPUT_FF = 2.26339
LIBERTY_LOADS_FF = (1.0, 23.4)
LIBERTY_RISE_PS = (49.7009, 115.315)
LIBERTY_FALL_PS = (52.6983, 107.891)
LIBERTY_RISE_ENERGY_FJ = (5.71442, 6.12442)
LIBERTY_FALL_ENERGY_FJ = (5.60081, 6.08631)

# SUPPLY BENCH
VECTOR_PERIOD = 2e-9
VECTOR_COUNT = 64

# FIGURES
DC_FIGURES = [
    "swing_y", "swing_y_n", "av", "nm", "vug_pos", "vug_neg", "driver_swing", "cmrr", "acm",
    "i_tail_1", "i_on_1", "i_off_1", "v_tail_bal", "v_out_bal", "driver_mid",
]
TRAN_FIGURES = ["delay_ps", "ssr"]
KIT_FIGURES = ["delay_ps"]
SUPPLY_FIGURES = ["vectors", "i_mean_ua", "kit_i_mean_ua", "ripple_db"]
DEVICE_FIGURES = ["r_load_large", "r_load_small", "gm_pair", "ro_pair", "ro_tail", "tau_ps"]
PROBE_FIGURES = ["i_tail_1", "i_off_1", "probe_tail", "probe_off"]

NO_CURRENT = {"vref": 0.0}
SMALL_CURRENT = {"vref": 0.03}  # about 2.5 uA, where the pair's gain stays under 1
SHIFT = 0.02  # V, added to A of the balanced copy


# SETUP

def tt_corner():
    with open(ROOT / "signoff" / "mcml.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    return Corner.from_table(next(corner for corner in table["corner"] if corner["name"] == "tt"))


def netlists():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's standard cells cannot be included")
    bias = ROOT / "cells" / "mcml_bias" / "mcml_bias.spice"
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return [ROOT / "cells" / "mcml_buf_x1" / "mcml_buf_x1.spice", bias, kit]


def committed_sizes():
    def read(path):
        with open(path, "rb") as handle:
            return tomllib.load(handle)

    unit = read(ROOT / "cells" / "unit.toml")
    pair = read(ROOT / "cells" / "mcml_buf_x1" / "sizing.toml")["pair"]
    segment = read(ROOT / "cells" / "mcml_bias" / "sizing.toml")["segment"]
    sizes = {"pair": pair, "load": unit["load"], "tail": unit["tail"], "segment": segment}
    point = {f"{axis}_{name}": f"{table[f'{axis}_um']}u" for name, table in sizes.items() for axis in ("w", "l")}
    devices = load(ROOT, "mcml_buf_x1").devices
    point.update(ng_pair=devices["M1"].ng, ng_load=devices["MP1"].ng, ng_tail=devices["MT"].ng)
    return point


def deck_vref(path):
    # The reference voltage is a corner parameter; the decks must not set it themselves
    assert not re.search(r"^\.param vref", path.read_text(), re.MULTILINE | re.IGNORECASE), f"{path.name} sets vref"
    return {"vref": tt_corner().params["vref"]}


def variant(folder, name, text, old, new):
    assert old in text, f"'{old}' is not in the DC bench"
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    corner, includes = tt_corner(), netlists()
    folder = tmp_path_factory.mktemp("hand_checks")
    dc_deck = BENCHES / "mcml_buf_x1_dc.sp"
    dc_text = dc_deck.read_text()
    dc_vref = deck_vref(dc_deck)

    # The copy of the pair device is read against the device itself, which only the schematic can probe
    probe = variant(folder, "probe.sp", dc_text, "\n.endc", "\n".join([
        "",
        "* DEVICE PROBES",
        "op",
        "let probe_tail = @n.xdut.xmt.nsg13_lv_nmos[ids]",
        "let probe_off = @n.xdut.xm2.nsg13_lv_nmos[ids]",
        "print probe_tail probe_off",
        ".endc",
    ]))
    shifted = variant(
        folder, "shifted.sp", dc_text,
        "ebal_a a_bal cm id 0 0.5",
        ".param shift=0\nebal_a a_bal_shifted cm id 0 0.5\nvshift a_bal a_bal_shifted {shift}",
    )

    jobs = {
        "dc": (dc_deck, [dc_vref, SMALL_CURRENT], DC_FIGURES),
        "probe": (probe, [{}], PROBE_FIGURES),
        "shifted": (shifted, [{"shift": SHIFT}, {"shift": -SHIFT}], DC_FIGURES),
        "tran": (BENCHES / "mcml_buf_x1_tran.sp", [deck_vref(BENCHES / "mcml_buf_x1_tran.sp"), NO_CURRENT], TRAN_FIGURES),
        "kit": (BENCHES / "sg13g2_buf_1_fo4.sp", [{}], KIT_FIGURES),
        "supply": (BENCHES / "mcml_buf_x1_supply.sp", [{}], SUPPLY_FIGURES),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {
            name: pool.submit(run_session, deck, corner, points, includes, figures, folder / name)
            for name, (deck, points, figures) in jobs.items()
        }

        # DEVICES AT THE BALANCED POINT OF THE DC BENCH
        dc = futures["dc"].result().figures[0]
        point = {
            **dc_vref, "i_tail": dc["i_tail_1"], "v_tail": dc["v_tail_bal"],
            "v_out": dc["v_out_bal"], "v_in": dc["driver_mid"], **committed_sizes(),
        }
        devices = pool.submit(run_session, CASES / "hand_devices.sp", corner, [point], includes, DEVICE_FIGURES, folder / "devices")
        results = {name: future.result().figures for name, future in futures.items()}
        results["devices"] = devices.result().figures
    return results


# DC BENCH

@pytest.mark.parametrize("output", ["swing_y", "swing_y_n"])
def test_swing_is_tail_current_times_load(runs, output):
    dc, devices = runs["dc"][0], runs["devices"][0]
    hand = dc["i_tail_1"] * devices["r_load_large"]
    assert dc[output] == pytest.approx(hand, rel=TOLERANCE)


def test_gain_is_gm_times_load_at_balance(runs):
    dc, devices = runs["dc"][0], runs["devices"][0]
    load = 1 / (1 / devices["r_load_small"] + 1 / devices["ro_pair"])
    assert dc["av"] == pytest.approx(devices["gm_pair"] * load, rel=TOLERANCE)


def test_cmrr_is_set_by_the_tail_resistance(runs):
    dc, devices = runs["dc"][0], runs["devices"][0]
    load = 1 / (1 / devices["r_load_small"] + 1 / devices["ro_pair"])
    common_mode_gain = load / (2 * devices["ro_tail"])
    assert dc["acm"] == pytest.approx(common_mode_gain, rel=TOLERANCE)
    assert dc["cmrr"] == pytest.approx(devices["gm_pair"] * load / common_mode_gain, rel=TOLERANCE)


def unity_gain_tanh(swing, gain):
    # Y - Y_N = swing tanh(gain x / swing)
    return swing / gain * math.acosh(math.sqrt(gain))


def unity_gain_square_law(swing, gain):
    # Square-law pair into a linear load: with u = (x / x_full)^2 and x_full = sqrt(2) swing / gain,
    # the gain falls to 1 where 2 gain^2 u^2 - (4 gain^2 - 1) u + 2 gain^2 - 2 = 0
    a, b, c = 2 * gain**2, -(4 * gain**2 - 1), 2 * gain**2 - 2
    u = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(u) * math.sqrt(2) * swing / gain


def test_noise_margin_lies_between_the_pair_models(runs):
    # A MOS pair in moderate inversion keeps its gain further out than the tanh model of a
    # pair in weak inversion, so the tanh model bounds the margin from above and the square
    # law of strong inversion sets it
    dc = runs["dc"][0]
    swing, gain = dc["driver_swing"], dc["av"]
    tanh_margin = swing - unity_gain_tanh(swing, gain)
    square_law_margin = swing - unity_gain_square_law(swing, gain)
    # Between half the tanh margin and the tanh margin, so a factor of 2 either way fails
    assert 0.5 * tanh_margin < dc["nm"] < tanh_margin
    assert dc["nm"] == pytest.approx(square_law_margin, rel=TOLERANCE)
    assert -dc["vug_neg"] == pytest.approx(dc["vug_pos"], rel=0.01)


def test_noise_margin_takes_the_larger_unity_gain_point(runs):
    base = runs["dc"][0]
    plus, minus = runs["shifted"]
    assert abs(plus["vug_neg"]) > abs(plus["vug_pos"])
    assert abs(minus["vug_pos"]) > abs(minus["vug_neg"])
    for shifted in (plus, minus):
        larger = max(abs(shifted["vug_pos"]), abs(shifted["vug_neg"]))
        assert shifted["nm"] == pytest.approx(shifted["driver_swing"] - larger, abs=1e-5)
        assert shifted["nm"] == pytest.approx(base["nm"] - SHIFT, abs=0.005)


def test_off_branch_copy_reads_the_off_device(runs):
    probe = runs["probe"][0]
    assert probe["i_off_1"] == pytest.approx(probe["probe_off"], rel=0.01)
    assert probe["i_tail_1"] == pytest.approx(probe["probe_tail"], rel=0.01)
    assert probe["i_off_1"] < 0.05 * probe["i_tail_1"]


def test_gain_under_one_flags_the_noise_margin(runs):
    small = runs["dc"][1]
    assert small["av"] < 1
    assert small["nm"] is None and small["nm_defined"] == 0


# TRANSIENT BENCHES

def test_delay_is_one_output_time_constant(runs):
    # A stage driven by a like stage crosses about one time constant after its input
    delay, devices = runs["tran"][0]["delay_ps"], runs["devices"][0]
    assert delay == pytest.approx(devices["tau_ps"], rel=TOLERANCE)


def test_ssr_of_a_stage_driven_by_a_like_stage(runs):
    # 20 % to 80 % of an exponential edge takes ln 4 time constants
    assert runs["tran"][0]["ssr"] == pytest.approx(math.log(4), rel=TOLERANCE)


def test_chain_without_current_flags_delay_and_ssr(runs):
    dead = runs["tran"][1]
    assert dead["delay_ps"] is None and dead["delay_ps_defined"] == 0
    assert dead["ssr"] is None and dead["ssr_defined"] == 0


def liberty_at_fan_out_of_four(table):
    load = 4 * LIBERTY_INPUT_FF
    (first, second), (low, high) = LIBERTY_LOADS_FF, table
    return low + (high - low) * (load - first) / (second - first)


def test_kit_delay_against_liberty(runs):
    hand = (liberty_at_fan_out_of_four(LIBERTY_RISE_PS) + liberty_at_fan_out_of_four(LIBERTY_FALL_PS)) / 2
    assert runs["kit"][0]["delay_ps"] == pytest.approx(hand, rel=TOLERANCE)


# SUPPLY BENCH

def load_vectors():
    spec = importlib.util.spec_from_file_location("vectors", BENCHES / "vectors.py")
    vectors = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(vectors)
    return vectors


def test_mcml_mean_current_is_the_tail_current(runs):
    assert runs["supply"][0]["i_mean_ua"] * 1e-6 == pytest.approx(runs["dc"][0]["i_tail_1"], rel=TOLERANCE)


def test_kit_mean_current_is_c_v_f_activity(runs):
    # Each output toggle draws the cell's own internal energy, and every rise charges the four loads
    vectors = load_vectors()
    bits = vectors.vectors()
    vdd = tt_corner().vdd
    energy = (liberty_at_fan_out_of_four(LIBERTY_RISE_ENERGY_FJ) + liberty_at_fan_out_of_four(LIBERTY_FALL_ENERGY_FJ)) / 2 * 1e-15
    switched = 2 * energy / vdd**2 + 4 * LIBERTY_INPUT_FF * 1e-15
    activity = vectors.toggles(bits) / len(bits)
    hand = switched * vdd * (1 / VECTOR_PERIOD) * activity / 2
    assert runs["supply"][0]["kit_i_mean_ua"] * 1e-6 == pytest.approx(hand, rel=TOLERANCE)


def test_vectors_in_the_deck_come_from_the_script(runs):
    vectors = load_vectors()
    bits = vectors.vectors()
    assert len(bits) == VECTOR_COUNT and vectors.SEED == 1
    deck = (BENCHES / "mcml_buf_x1_supply.sp").read_text()
    assert "\n".join(vectors.pwl_lines(bits)) in deck
    assert runs["supply"][0]["vectors"] == VECTOR_COUNT


# MISSING INPUT

def test_bench_without_the_bias_cell_fails(tmp_path):
    includes = [path for path in netlists() if "bias" not in path.name]
    with pytest.raises(BenchError, match="missing subcircuit"):
        run_session(BENCHES / "mcml_buf_x1_dc.sp", tt_corner(), [{}], includes, DC_FIGURES, tmp_path)
