import numpy as np
import pytest

from best_tail import supply
from best_tail.supply import SupplyError

PERIOD = 2e-9

# The case waves hold three vectors. The source changes at 2 ns, the cell's input pair crosses
# at 2.5 ns and the kit cell's input at 2.2 ns. The cell draws a 0.2 ns pulse of extra charge
# just after its input crosses, and its base current steps from one vector's level to the other's.


def figures_of(cases, order):
    return supply.figures(supply.read_waves(cases / f"supply_step_{order}.txt"), PERIOD, 3)


# WINDOWS

def test_windows_start_where_each_input_crosses_its_middle(cases):
    waves = supply.read_waves(cases / "supply_step_rise.txt")
    (entry,) = waves["inputs"]
    cell, cell_lag = supply.boundaries(waves["time"], [(entry["cell"], entry["bit"])], PERIOD, 3)
    kit, kit_lag = supply.boundaries(waves["time"], [(entry["kit"] - 0.6, entry["bit"])], PERIOD, 3)
    assert cell == pytest.approx([0.5e-9, 2.5e-9, 4.5e-9, 6.5e-9], abs=1e-15)
    assert kit == pytest.approx([0.2e-9, 2.2e-9, 4.2e-9, 6.2e-9], abs=1e-15)
    assert (cell_lag, kit_lag) == pytest.approx((0.5e-9, 0.2e-9), abs=1e-15)


def test_known_step_with_the_low_vector_first(cases):
    # windows of 10.0, (3.03 + 1.8 x 10.2)/2 = 10.695 and 10.2 uA, overall 10.29833 uA
    values = figures_of(cases, "rise")
    assert values["mean_step_pct"] == pytest.approx(100 * 0.695 / (61.79 / 6), rel=1e-6)
    assert values["input_lag_ps"] == pytest.approx(500)


def test_known_step_with_the_high_vector_first(cases):
    # windows of 10.2, (3.01 + 1.8 x 10.0)/2 = 10.505 and 10.0 uA, overall 10.235 uA
    values = figures_of(cases, "fall")
    assert values["mean_step_pct"] == pytest.approx(100 * 0.505 / 10.235, rel=1e-6)


@pytest.mark.parametrize("order", ["rise", "fall"])
def test_the_kit_cell_windows_hold_its_whole_pulse(cases, order):
    # windows of 1, 6 and 1 uA, overall 8/3 uA
    values = figures_of(cases, order)
    assert values["kit_mean_step_pct"] == pytest.approx(187.5, rel=1e-6)
    assert values["kit_input_lag_ps"] == pytest.approx(200)


def test_windows_at_the_source_edge_give_another_figure(cases):
    waves = supply.read_waves(cases / "supply_step_rise.txt")
    at_source = supply.mean_step_pct(waves["time"], waves["i_cell"], np.arange(4) * PERIOD)
    assert at_source != pytest.approx(figures_of(cases, "rise")["mean_step_pct"], rel=0.01)


# FAULTS IN THE WAVES

def test_an_input_that_never_follows_the_source_fails(cases, tmp_path):
    rows = [line.split() for line in (cases / "supply_step_rise.txt").read_text().splitlines()]
    for row in rows:
        row[5] = "-0.3"
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(SupplyError, match="input of the cell never crosses"):
        supply.figures(supply.read_waves(path), PERIOD, 3)


def test_an_input_of_the_wrong_sense_fails(cases, tmp_path):
    rows = [line.split() for line in (cases / "supply_step_rise.txt").read_text().splitlines()]
    for row in rows:
        row[5] = str(-float(row[5]))
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(SupplyError, match="never crosses"):
        supply.figures(supply.read_waves(path), PERIOD, 3)


def test_waves_that_end_before_the_last_window_fail(cases, tmp_path):
    lines = (cases / "supply_step_rise.txt").read_text().splitlines()
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(lines[:-1] + ["6.0e-09 1.02e-05 1.0e-06 1.2 1.0 0.3 1.2"]) + "\n")
    with pytest.raises(SupplyError, match="before the last window ends"):
        supply.figures(supply.read_waves(path), PERIOD, 3)


def test_a_source_that_never_changes_fails(cases, tmp_path):
    rows = [line.split() for line in (cases / "supply_step_rise.txt").read_text().splitlines()]
    for row in rows:
        row[4] = "0"
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(SupplyError, match="never changes"):
        supply.figures(supply.read_waves(path), PERIOD, 3)


def test_a_garbled_number_fails(cases, tmp_path):
    text = (cases / "supply_step_rise.txt").read_text().replace("1.010000e-04", "1.01O000e-04")
    assert text != (cases / "supply_step_rise.txt").read_text()
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SupplyError, match="garbled number"):
        supply.read_waves(path)


def test_a_short_row_fails(cases, tmp_path):
    lines = (cases / "supply_step_rise.txt").read_text().splitlines()
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(lines[:4] + [" ".join(lines[4].split()[:-1])] + lines[5:]) + "\n")
    with pytest.raises(SupplyError, match="6 columns, 7 expected"):
        supply.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(SupplyError, match="no waves"):
        supply.read_waves(tmp_path / "supply_waves.txt")
    assert supply.main([str(tmp_path)]) == 1


# TWO INPUTS

def two_input_waves(cases, tmp_path, second_lag_ns):
    # The rise case's input with a copy that changes at the same vector and crosses later
    rows = []
    for line in (cases / "supply_step_rise.txt").read_text().splitlines():
        words = line.split()
        time = float(words[0])
        shifted = time - second_lag_ns * 1e-9
        rows.append((words, shifted))
    times = np.array([float(words[0]) for words, _ in rows])
    cell = np.array([float(words[5]) for words, _ in rows])
    lines = []
    for words, shifted in rows:
        delayed = np.interp(shifted, times, cell, left=cell[0])
        lines.append(" ".join(words + [words[4], f"{delayed:.9e}", words[6]]))
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return supply.read_waves(path, inputs=2)


@pytest.mark.parametrize("second_lag_ns", [0.0, 0.1])
def test_a_vector_that_changes_two_inputs_starts_at_their_mean_crossing(cases, tmp_path, second_lag_ns):
    waves = two_input_waves(cases, tmp_path, second_lag_ns)
    signals = [(entry["cell"], entry["bit"]) for entry in waves["inputs"]]
    starts, lag = supply.boundaries(waves["time"], signals, PERIOD, 3)
    assert starts[1] == pytest.approx(2.5e-9 + second_lag_ns * 0.5e-9, abs=1e-15)
    assert lag == pytest.approx(0.5e-9 + second_lag_ns * 0.5e-9, abs=1e-15)
