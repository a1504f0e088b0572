import importlib.util
import math

import numpy
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("mcml_bias_bench", ROOT / "benches" / "mcml_bias_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# NETLIST SURGERY

def test_probe_moves_every_ota_finger_and_nothing_else(cases):
    text = bench.probe_subcircuit((cases / "bias_probe_good.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt mcml_bias_probe IREF VDD VSS VRFN VRFP rep rep_in swref"
    assert "X0 xb rep_in otat VSS sg13_lv_nmos w=0.4u l=1.04u" in lines
    assert "X1 otat rep_in xb VSS sg13_lv_nmos w=0.4u l=1.04u" in lines
    # the start-up device keeps its gate on rep, and the load on the replica node stays
    assert "X3 VRFN rep VRFP VDD sg13_lv_pmos w=0.3u l=0.6u" in lines
    assert "X4 rep VRFP VDD VDD sg13_lv_pmos w=0.865u l=0.52u" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("name,reason", [
    ("bias_probe_no_ota.spice", "no OTA input device with its gate on rep"),
    ("bias_probe_ports.spice", "mcml_bias has ports VDD IREF VSS VRFN VRFP"),
    ("bias_probe_no_ends.spice", "has no .ends"),
])
def test_probe_refuses_a_netlist_it_cannot_break(cases, name, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.probe_subcircuit((cases / name).read_text())


def test_probe_needs_the_cell():
    with pytest.raises(bench.BenchError, match="no .subckt mcml_bias"):
        bench.probe_subcircuit(".subckt mcml_buf_x1 A A_N Y Y_N VDD VSS VRFN VRFP\n.ends\n")


# FIGURES

FREQUENCIES = numpy.logspace(3, 10, 281)


def two_pole(gain, first, second, frequencies=FREQUENCIES):
    return gain / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))


def analytic_margin(gain, first, second):
    """Unity-gain frequency and margin of a two-pole loop, by bisection on its magnitude."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(gain, first, second, numpy.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def loops(one=(1000.0, 1e4, 3e7), four=(1000.0, 2e3, 3e7)):
    return {"one": (FREQUENCIES, two_pole(*one)), "4pf": (FREQUENCIES, two_pole(*four))}


def values(**changes):
    base = {
        "vrfn_op": [0.52], "vrfp_op": [0.46], "replica": [0.30], "iref_ua": [19.0], "gain_op": [20.0],
        "locked_low": [0.19], "locked_high": [0.76], "low_edge": [0.0], "high_edge": [1.0],
        "last_up": [150e-9, 370e-9], "last_step": [6e-9, 50e-9],
    }
    base.update(changes)
    return base


def test_figures_from_one_run():
    result = bench.figures(values(), loops())
    assert result["vrfp_margin_mv"] == pytest.approx(270)
    assert result["phase_margin_deg"] == pytest.approx(analytic_margin(1000.0, 1e4, 3e7)[1], abs=0.3)
    assert result["loop_gain_db_one"] == pytest.approx(60, abs=0.05)
    assert result["settle_power_up_ns"] == pytest.approx(370)
    assert result["settle_step_ns"] == pytest.approx(50)


@pytest.mark.parametrize("order", ["one first", "4pf first"])
def test_phase_margin_is_the_smaller_of_the_two_loads(order):
    # the 2 kHz pole puts the crossing lower, so its second pole costs less phase there
    narrow, wide = (1000.0, 1e4, 3e7), (1000.0, 2e3, 3e7)
    pair = (narrow, wide) if order == "one first" else (wide, narrow)
    result = bench.figures(values(), loops(*pair))
    expected = min(analytic_margin(*narrow)[1], analytic_margin(*wide)[1])
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert result["phase_margin_deg_one"] != pytest.approx(result["phase_margin_deg_4pf"], abs=1)


@pytest.mark.parametrize("times", [[150e-9, 370e-9], [370e-9, 150e-9]])
def test_settling_is_the_slower_of_the_two_loads(times):
    assert bench.figures(values(last_up=times, last_step=times), loops())["settle_step_ns"] == pytest.approx(370)


@pytest.mark.parametrize("vrfp,margin", [(0.46, 270), (0.70, 60), (0.24, 50)])
def test_margin_is_taken_to_the_nearer_end(vrfp, margin):
    assert bench.figures(values(vrfp_op=[vrfp]), loops())["vrfp_margin_mv"] == pytest.approx(margin)


def test_loop_without_a_crossing_has_no_phase_margin():
    result = bench.figures(values(), {"one": (FREQUENCIES, two_pole(0.5, 1e4, 3e7)), "4pf": loops()["4pf"]})
    assert result["phase_margin_deg_one_defined"] == 0
    assert result["phase_margin_deg_defined"] == 0
    assert "phase_margin_deg" not in result


@pytest.mark.parametrize("changes,reason", [
    ({"vrfp_op": []}, "expected one vrfp_op, found 0"),
    ({"replica": [0.3, 0.3]}, "expected one replica, found 2"),
    ({"last_step": [6e-9]}, "expected last_step for each of 2 rail loads"),
    ({"locked_low": [0.8]}, "locked at no point"),
])
def test_missing_or_repeated_figures_fail(changes, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.figures(values(**changes), loops())


def test_a_missing_loop_fails():
    with pytest.raises(bench.BenchError, match="no loop gain with load 4pf"):
        bench.figures(values(), {"one": loops()["one"]})


# PHASE MARGIN READER

@pytest.mark.parametrize("first,second", [(1e4, 3e7), (3e7, 1e4), (1e4, 1e7), (1e7, 1e4)])
def test_two_pole_margin_in_both_orders_of_the_poles(first, second):
    ugf, margin = bench.phase_margin(FREQUENCIES, two_pole(1000.0, first, second))
    expected_ugf, expected = analytic_margin(1000.0, first, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert ugf == pytest.approx(expected_ugf, rel=0.02)


def test_margins_of_the_two_pole_cases_differ():
    # a second pole nearer the crossing costs more phase, so the cases above are not all alike
    assert analytic_margin(1000.0, 1e4, 1e7)[1] < 60 < analytic_margin(1000.0, 1e4, 3e7)[1]


def test_margin_is_read_at_the_first_fall_through_0_db():
    # a path that passes high frequencies lifts the gain through 0 dB again near 3 GHz, as on the schematic
    frequencies = numpy.logspace(3, 11, 321)
    corner = 1j * frequencies / 2e9
    loop = two_pole(1000.0, 1e4, 3e7, frequencies) + 3 * corner ** 2 / (1 + corner) ** 2
    assert numpy.sum(numpy.diff((numpy.abs(loop) >= 1).astype(int)) != 0) == 2
    ugf, margin = bench.phase_margin(frequencies, loop)
    expected_ugf, expected = analytic_margin(1000.0, 1e4, 3e7)
    assert ugf == pytest.approx(expected_ugf, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_has_no_margin():
    assert bench.phase_margin(FREQUENCIES, -two_pole(1000.0, 1e4, 3e7)) == (None, None)


def test_loop_that_never_falls_through_0_db_has_no_margin():
    assert bench.phase_margin(FREQUENCIES, two_pole(1e9, 1e2, 1e12)) == (None, None)


# DOUBLE INJECTION

@pytest.mark.parametrize("ratio", [0.0, 0.3, 3.0])
def test_middlebrook_recovers_the_loop_gain_from_both_injections(ratio):
    # Z1 / Z2 at the break: the driving side's impedance over the OTA input's, given a pole of its own
    loop = two_pole(1000.0, 1e4, 3e7)
    impedance_ratio = ratio * (1 + 1j * FREQUENCIES / 1e8) + 1e-12
    t_voltage = loop * (1 + impedance_ratio) + impedance_ratio
    t_current = loop * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    v_forward = numpy.ones_like(loop)
    i_forward = 1 / (1 + t_current)
    recovered = bench.middlebrook(-t_voltage * v_forward, v_forward, -i_forward)
    assert numpy.allclose(recovered, loop, rtol=1e-6)


def test_voltage_injection_alone_reads_the_margin_high_where_the_driver_is_not_stiff():
    loop = two_pole(1000.0, 1e4, 3e7)
    impedance_ratio = 0.3 * (1 + 1j * FREQUENCIES / 1e8)
    t_voltage = loop * (1 + impedance_ratio) + impedance_ratio
    assert bench.phase_margin(FREQUENCIES, t_voltage)[1] > bench.phase_margin(FREQUENCIES, loop)[1] + 3


# AC OUTPUT

def write_loop(folder, load="one", frequencies=FREQUENCIES, loop=None):
    loop = two_pole(1000.0, 1e4, 3e7, frequencies) if loop is None else loop
    voltage, current = bench.loop_files(load)
    rows = ["frequency v(rep) v(rep) v(rep_in) v(rep_in)"]
    rows += [f"{f:.8e} {-t.real:.8e} {-t.imag:.8e} 1.0 0.0" for f, t in zip(frequencies, loop)]
    (folder / voltage).write_text("\n".join(rows) + "\n")
    # a stiff driver: no current reaches the OTA input, so the voltage injection alone is exact
    rows = ["frequency i(vbreak) i(vbreak)"] + [f"{f:.8e} {-1e-15:.8e} 0.0" for f in frequencies]
    (folder / current).write_text("\n".join(rows) + "\n")


def test_loop_read_from_its_files(tmp_path):
    write_loop(tmp_path)
    frequencies, loop = bench.read_loop(tmp_path, "one")
    ugf, margin = bench.phase_margin(frequencies, loop)
    assert margin == pytest.approx(analytic_margin(1000.0, 1e4, 3e7)[1], abs=0.3)


@pytest.mark.parametrize("edit,reason", [
    (lambda text: text.replace("1.0 0.0", "1.0 abc", 1), "garbled line 2"),
    (lambda text: text.replace("1.0 0.0\n", "1.0\n", 1), "garbled line 2"),
    (lambda text: text.replace("v(rep_in) v(rep_in)", "v(rep_in)", 1), "has columns"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "holds 1 frequencies"),
    (lambda text: "", "is empty"),
    (lambda text: text.replace("1.0 0.0", "nan 0.0", 1), "garbled line 2"),
])
def test_garbled_ac_output_fails(tmp_path, edit, reason):
    write_loop(tmp_path)
    path = tmp_path / bench.loop_files("one")[0]
    path.write_text(edit(path.read_text()))
    with pytest.raises(bench.BenchError, match=reason):
        bench.read_loop(tmp_path, "one")


def test_missing_ac_output_fails(tmp_path):
    write_loop(tmp_path)
    (tmp_path / bench.loop_files("one")[1]).unlink()
    with pytest.raises(bench.BenchError, match="no AC output loop_current_one.txt"):
        bench.read_loop(tmp_path, "one")


def test_frequencies_out_of_order_fail(tmp_path):
    write_loop(tmp_path, frequencies=FREQUENCIES[::-1], loop=two_pole(1000.0, 1e4, 3e7, FREQUENCIES[::-1]))
    with pytest.raises(bench.BenchError, match="out of order"):
        bench.read_loop(tmp_path, "one")


def test_injections_at_different_frequencies_fail(tmp_path):
    write_loop(tmp_path)
    path = tmp_path / bench.loop_files("one")[1]
    path.write_text(path.read_text().replace("1.00000000e+10", "1.10000000e+10", 1))
    with pytest.raises(bench.BenchError, match="not run at the same frequencies"):
        bench.read_loop(tmp_path, "one")


# OVERSHOOT

@pytest.mark.parametrize("damping", [0.4, 0.6])
@pytest.mark.parametrize("sense", [1, -1])
def test_overshoot_of_a_written_step_in_either_sense(tmp_path, damping, sense):
    # a second-order step of known damping at the kick, rising or falling
    natural = 2 * math.pi * 30e6
    time = numpy.linspace(0, bench.KICK_AT + 1.9e-6, 20001)
    after = numpy.clip(time - bench.KICK_AT, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)
    step = 1 - numpy.exp(-damping * natural * after) * numpy.sin(damped * after + phase) / math.sqrt(1 - damping ** 2)
    rep = 0.9 + sense * 1e-3 * numpy.where(time > bench.KICK_AT, step, 0)
    rows = ["time v(rep)"] + [f"{t:.10e} {v:.10e}" for t, v in zip(time, rep)]
    (tmp_path / bench.KICK_FILE).write_text("\n".join(rows) + "\n")
    expected = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert bench.kick_overshoot(tmp_path) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("overshoot,margin", [(0.163, 51.8), (0.0461, 65.2)])
def test_margin_from_overshoot_of_a_two_pole_loop(overshoot, margin):
    # 0.163 is the step of damping 0.5 and 0.0461 that of 0.7, whose loops have 51.8 and 65.2 degrees
    assert bench.margin_from_overshoot(overshoot) == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("overshoot", [0.0, 1.0, -0.1])
def test_overshoot_outside_zero_to_one_gives_no_margin(overshoot):
    with pytest.raises(bench.BenchError, match="no damping"):
        bench.margin_from_overshoot(overshoot)


def test_a_step_that_does_not_move_rep_fails(tmp_path):
    rows = ["time v(rep)"] + [f"{t:.10e} 0.9" for t in numpy.linspace(0, 2e-6, 101)]
    (tmp_path / bench.KICK_FILE).write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError, match="rep moved"):
        bench.kick_overshoot(tmp_path)


# RUNS

@pytest.mark.parametrize("name,reason", [
    ("bias_garbled.sp", "garbled line 'replica = abc'"),
    ("bias_error.sp", "ngspice"),
])
def test_a_run_that_ngspice_garbles_or_refuses_fails(cases, tmp_path, name, reason):
    deck = tmp_path / name
    deck.write_text((cases / name).read_text())
    with pytest.raises(bench.BenchError, match=reason):
        bench.run(tmp_path, deck)


def test_command_without_a_corner_fails(tmp_path, capsys):
    assert bench.main(["--dir", str(tmp_path)]) == 1
    assert "no header" in capsys.readouterr().err


@pytest.mark.parametrize("settling", [True, False])
def test_settling_transients_run_only_when_asked(cases, tmp_path, settling):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.2\n")
    deck = bench.write_deck(tmp_path, header, (cases / "bias_probe_good.spice").read_text(), 0.302, 11e-6, settling=settling)
    assert ("tran 2n 6u" in deck.read_text()) is settling
    result = bench.figures(values(), loops(), settling)
    assert ("settle_step_ns" in result) is settling
