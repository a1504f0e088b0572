import argparse
import os
import sys
from pathlib import Path

import numpy as np

WAVES = "supply_waves.txt"
# The waves hold these columns, then for each input its source bit, the cell's input less its
# middle (the pair's difference) and the kit cell's input
COLUMNS = ("time", "i_cell", "i_kit", "vdd")
INPUT_COLUMNS = ("bit", "cell", "kit")
PERIOD_S = 2e-9
VECTORS = 64


class SupplyError(Exception):
    pass


# WAVES

def read_waves(path, inputs=1):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise SupplyError(f"no waves in {path}") from None
    width = len(COLUMNS) + len(INPUT_COLUMNS) * inputs
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise SupplyError(f"{path}:{number}: {len(words)} columns, {width} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SupplyError(f"{path}:{number}: garbled number in '{line.strip()}'") from None
    data = np.array(rows)
    if len(data) < 2 or not np.isfinite(data).all():
        raise SupplyError(f"{path}: no finite waves")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SupplyError(f"{path}: time does not rise from row to row")
    waves = dict(zip(COLUMNS, data.T))
    waves["inputs"] = [dict(zip(INPUT_COLUMNS, data[:, len(COLUMNS) + 3 * index : len(COLUMNS) + 3 * index + 3].T)) for index in range(inputs)]
    return waves


# WINDOWS

def crossings(times, signal, rising):
    over = signal if rising else -signal
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1])


def vector_bits(times, bit, period, count):
    middles = (np.arange(count) + 0.5) * period
    if middles[-1] > times[-1]:
        raise SupplyError(f"the waves end at {times[-1] * 1e9:.3g} ns, before the middle of vector {count - 1}")
    return np.interp(middles, times, bit) > 0.5


def input_lags(times, signal, bit, period, count, where):
    """{vector: time from its source boundary to where the input crosses its middle}, for the vectors that change it."""
    bits = vector_bits(times, bit, period, count)
    lags = {}
    for index in range(1, count):
        if bits[index] == bits[index - 1]:
            continue
        rising = bool(bits[index])
        source = crossings(times, bit - 0.5, rising)
        source = source[(source >= (index - 0.5) * period) & (source < (index + 0.5) * period)]
        if len(source) != 1:
            raise SupplyError(f"the source of vector {index} crosses its middle {len(source)} times")
        found = crossings(times, signal, rising)
        found = found[(found >= source[0]) & (found < source[0] + period)]
        if not len(found):
            raise SupplyError(f"the {where} never crosses its middle within a period of the source edge of vector {index}")
        lags[index] = found[0] - index * period
    return lags


def boundaries(times, signals, period=PERIOD_S, count=VECTORS, where="input"):
    """Start of each vector's window and end of the last, where the cell's own inputs cross their middles.

    signals holds (input less its middle, source bit) for each input, in phase with the source. A vector
    that changes inputs starts at the mean of their crossings, and one that changes none at its
    source boundary plus the mean lag of every crossing.
    """
    lags_by_vector = {}
    for number, (signal, bit) in enumerate(signals):
        name = f"{where} {number + 1}" if len(signals) > 1 else where
        for index, lag in input_lags(times, signal, bit, period, count, name).items():
            lags_by_vector.setdefault(index, []).append(lag)
    if not lags_by_vector:
        raise SupplyError("the source never changes, so no input edge places the windows")
    every = [lag for lags in lags_by_vector.values() for lag in lags]
    lag = float(np.mean(every))
    starts = np.array([index * period + (np.mean(lags_by_vector[index]) if index in lags_by_vector else lag) for index in range(count + 1)])
    if starts[-1] > times[-1]:
        raise SupplyError(f"the waves end at {times[-1] * 1e9:.4g} ns, before the last window ends at {starts[-1] * 1e9:.4g} ns")
    return starts, lag


def window_means(times, current, starts):
    charge = np.concatenate(([0.0], np.cumsum(np.diff(times) * (current[1:] + current[:-1]) / 2)))
    at = np.interp(starts, times, charge)
    return np.diff(at) / np.diff(starts), (at[-1] - at[0]) / (starts[-1] - starts[0])


def mean_step_pct(times, current, starts):
    means, overall = window_means(times, current, starts)
    if overall <= 0:
        raise SupplyError(f"the mean supply current {overall:g} A is not positive")
    return 100 * (means.max() - means.min()) / overall


# FIGURES

def figures(waves, period=PERIOD_S, count=VECTORS, cell="the cell", kit="the kit cell"):
    times = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    cell_signals = [(entry["cell"], entry["bit"]) for entry in waves["inputs"]]
    kit_signals = [(entry["kit"] - vdd / 2, entry["bit"]) for entry in waves["inputs"]]
    cell_starts, cell_lag = boundaries(times, cell_signals, period, count, f"input of {cell}")
    kit_starts, kit_lag = boundaries(times, kit_signals, period, count, f"input of {kit}")
    return {
        "mean_step_pct": mean_step_pct(times, waves["i_cell"], cell_starts),
        "input_lag_ps": 1e12 * cell_lag,
        "kit_mean_step_pct": mean_step_pct(times, waves["i_kit"], kit_starts),
        "kit_input_lag_ps": 1e12 * kit_lag,
    }


def derive_folder(folder, inputs=1, cell="the cell", kit="the kit cell"):
    return figures(read_waves(Path(folder) / WAVES, inputs), cell=cell, kit=kit)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.supply")
    parser.add_argument("folder", nargs="?", help="run folder holding the bench's waves; under signoff, $SIGNOFF_DIR")
    parser.add_argument("--inputs", type=int, default=1, help="signal inputs of the cell, each with its columns in the waves")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("supply: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = derive_folder(folder, args.inputs)
    except SupplyError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
