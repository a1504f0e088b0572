import argparse
import itertools
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from best_tail.bench import BenchError, Corner, DeckError, read_deck, run_session
from best_tail.netlist import PORTS
from best_tail.trees import TREES
from best_tail.verilog import VerilogError, blocks, table_values

CONFIG = Path("signoff/mcml.toml")
EXTRACTED = Path("build/extracted")
WORK = Path("build/characterise")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "params")
WAVES = "waves.txt"
COLUMNS = ("time", "a", "a_n", "y", "y_n", "i_cell", "i_a", "i_a_n")

# GRID
# The table keeps every other slew and load of these, and the ones between where the curve bends.
# Slews are Liberty slews between the 20 % and 80 % points of a pin's own levels, so a ramp over the
# input's levels lasts the slew over 0.6, as signoff drives it.
# Seven points an axis, as the kit's own tables have: at nine, three corners of the three gate cells
# would take about twice the CI row of the stage. The slews step by a factor of about 2.2. The last
# is the library's default_max_transition, and each output's max_capacitance is the load at which
# its slowest transition reaches it, so a cell driven by another within its limits is never timed
# past the slew index.
DENSE_SLEWS_NS = (0.03, 0.07, 0.16, 0.35, 0.8, 1.8, 4.0)
# One input of mcml_buf_x1 takes 4.0 fF to 4.2 fF at tt and ss, and input A of mcml_xor2_x1, which
# drives both upper pairs, 6.5 fF to 6.8 fF, so the loads run from one buffer input to six XOR2 inputs
DENSE_LOADS_FF = (4.0, 6.0, 8.0, 12.0, 18.0, 28.0, 42.0)
BASE_EVERY = 2
# A bend is where linear interpolation between the base points misses the point between them by
# more than this share, on signoff's measure of a bend
BEND_SHARE = 0.02
LIGHT_INPUTS, HEAVY_INPUTS = (0.5, 2.0), 6.0

LEAD_NS = 0.1
# Each edge is followed by SETTLE_NS before the next one. An output's low level follows the tail current,
# which recovers over about 10 ns after an edge, so the second edge of a point starts from a level a few
# mV from its own; 12 ns at 33 fF let sign-off's arcs agree within 3.5 % (3.3 % at 15 ns). The heaviest
# load is now 42 fF, so the time grows with it.
SETTLE_NS = 14.0
# The time step follows the local truncation error at RELTOL; the largest step only bounds it in the flat
# stretches between edges. At 250 ps and 1e-4 a session of 81 points of mcml_xor2_x1 took 106 s where
# 50 ps and 1e-3 took 199 s, and the tables of the two moved by at most 1.6 ps in delay and 1.1 % in
# slew at tt and ss. On nine points at tt, against a run at 5 ps and 1e-5, 250 ps and 1e-4 stayed within
# 3.0 ps (0.5 %) in delay and 1.2 % in slew, and 50 ps and 1e-3 within 1.6 ps and 0.6 %. At 250 ps and
# 1e-3 the slews moved by up to 4.3 % (the runs are named in the note "Characterisation").
MAX_STEP_PS = 250
RELTOL = 1e-4
# Shares of each pin's own levels: stated levels for an MCML input, measured VOL and VOH for an
# MCML output
DELAY_SHARE = 0.5
SLEW_SHARE_LOW, SLEW_SHARE_HIGH = 0.2, 0.8


class CharacteriseError(Exception):
    pass


@dataclass
class Thresholds:
    vdd: float
    vol: float
    voh: float

    def __post_init__(self):
        if not 0 < self.vol < self.voh <= self.vdd * 1.05:
            raise CharacteriseError(f"VOL {self.vol:.4g} V and VOH {self.voh:.4g} V are no output swing at VDD {self.vdd:g} V")

    def volts(self, share):
        return self.vol + share * (self.voh - self.vol)

    @property
    def middle(self):
        return self.volts(DELAY_SHARE)

    @property
    def lower(self):
        return self.volts(SLEW_SHARE_LOW)

    @property
    def upper(self):
        return self.volts(SLEW_SHARE_HIGH)


# LOGIC AND ARC PLANS

@dataclass(frozen=True)
class Logic:
    inputs: tuple
    outputs: tuple  # true output, complement
    function: str  # Liberty function of the true output
    table: dict  # (input levels in the order of inputs): level of the true output

    def value(self, state):
        return self.table[tuple(state[pin] for pin in self.inputs)]


FUNCTIONS = {
    "mcml_buf_x1": "A",
    "mcml_and2_x1": "(A & B)",
    "mcml_xor2_x1": "(A ^ B)",
    "mcml_mux2_x1": "((S & A1) | (!S & A0))",
}


def cell_logic(cell):
    if cell == "mcml_buf_x1":
        return Logic(("A",), ("Y", "Y_N"), FUNCTIONS[cell], {(0,): 0, (1,): 1})
    tree = TREES.get(cell)
    if tree is None or cell not in FUNCTIONS:
        raise CharacteriseError(f"{cell} is no combinational cell that the characteriser knows")
    return Logic(tree.inputs, tree.outputs, FUNCTIONS[cell], {tuple(state[pin] for pin in tree.inputs): expected for state, expected in tree.vectors})


@dataclass(frozen=True)
class Plan:
    pin: str  # the input that switches
    side: tuple  # (input, level) of the inputs that hold
    sense: int  # +1 where the true output follows the pin, -1 where it inverts

    @property
    def name(self):
        return "_".join([self.pin] + [f"{pin}{level}" for pin, level in self.side]).lower()

    @property
    def when(self):
        return " & ".join(f"{pin} & !{pin}_N" if level else f"!{pin} & {pin}_N" for pin, level in self.side)


def plans_of(logic):
    """Every input with every level of the others at which it switches the output."""
    found = []
    for pin in logic.inputs:
        others = [other for other in logic.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low, high = (logic.value({pin: level, **dict(side)}) for level in (0, 1))
            if low != high:
                found.append(Plan(pin, side, 1 if high else -1))
    if not found:
        raise CharacteriseError(f"no input of {logic.function} switches the output")
    return found


# SETTINGS

def read_settings(config_path, cell):
    config_path = Path(config_path)
    config = _read_toml(config_path)
    included = [_read_toml(config_path.parent.parent / name) for name in _as_list(config.get("include", []))]
    corners = [table for source in [config, *included] for table in source.get("corner", [])]
    cells = [table for source in [config, *included] for table in source.get("cell", [])]
    found = [table for table in cells if table.get("name") == cell]
    if not found:
        raise CharacteriseError(f"{config_path} has no [[cell]] named {cell}")
    fixture = config.get("library", {}).get("fixture")
    if not fixture:
        raise CharacteriseError(f"{config_path} has no [library] fixture")
    return corners, found[0], fixture


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def _as_list(value):
    return [value] if isinstance(value, str) else list(value)


def corner_named(corners, name):
    for table in corners:
        if table.get("name") == name:
            return Corner.from_table({key: table[key] for key in CORNER_KEYS if key in table})
    raise CharacteriseError(f"no corner named {name}")


# DECK

def _levels(settings, pin):
    low, high = settings.get("levels", {}).get(pin, ["vdd - 0.3", "vdd"])
    return _spice_expression(low), _spice_expression(high)


def deck_text(cell, settings, fixture, plan=None, logic=None):
    logic = logic or cell_logic(cell)
    plan = plan or plans_of(logic)[0]
    pin, node = plan.pin, plan.pin.lower()
    true_out, complement = (port.lower() for port in logic.outputs)
    low, high = _levels(settings, pin)
    low_n, high_n = _levels(settings, f"{pin}_N")
    rise_a = f"{{t_rise - threshold*ramp}}"
    fall_a = f"{{t_fall - (1 - threshold)*ramp}}"
    fall_a_n = f"{{t_rise - (1 - threshold)*ramp}}"
    rise_a_n = f"{{t_fall - threshold*ramp}}"
    held = []
    for other, level in plan.side:
        other_low, other_high = _levels(settings, other)
        complement_low, complement_high = _levels(settings, f"{other}_N")
        held += [
            f"vheld_{other.lower()} {other.lower()} 0 {other_high if level else other_low}",
            f"vheld_{other.lower()}_n {other.lower()}_n 0 {complement_low if level else complement_high}",
        ]
    ports = [port.lower() for port in PORTS[cell][:-4]]
    # Before the first edge the pin is low, so the true output is low where it follows the pin
    first_low, first_high = (true_out, complement) if plan.sense > 0 else (complement, true_out)
    side_text = ", ".join(f"{other}={level}" for other, level in plan.side) or "no other input"
    lines = [
        f"{cell} characterisation, one rise and one fall of {pin} with {pin}_N its complement, {side_text}",
        "",
        "* POINT",
        "* slew and load are altered for each point; the ramp follows from the slew, and its probe hands it",
        "* to the control block",
        f".param slew=0.1n load=2f threshold={DELAY_SHARE}",
        f".param ramp={{slew/{SLEW_SHARE_HIGH - SLEW_SHARE_LOW:g}}}",
        ".param t_rise={" + f"{LEAD_NS}n" + " + ramp} t_fall={t_rise + ramp + " + f"{SETTLE_NS:g}n" + "}",
        "vramp ramp_probe 0 {ramp}",
        "",
        "* SUPPLY AND FIXTURE",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        *fixture.strip().splitlines(),
        "",
        "* CELL",
        "* The cell's own supply runs through vcell, so its current is read apart from the bias cell's",
        "vcell VDD vdd_cell 0",
        f"xdut {' '.join(ports)} vdd_cell VSS VRFN VRFP {cell}",
        f"cload_y {true_out} 0 {{load}}",
        f"cload_y_n {complement} 0 {{load}}",
        "",
        "* INPUT PAIR",
        "* Each pin crosses the input threshold of its own levels at t_rise and t_fall",
        f"va {node} 0 pwl(0 {low} {rise_a} {low} {{t_rise + (1 - threshold)*ramp}} {high} {fall_a} {high} {{t_fall + threshold*ramp}} {low})",
        f"va_n {node}_n 0 pwl(0 {high_n} {fall_a_n} {high_n} {{t_rise + threshold*ramp}} {low_n} {rise_a_n} {low_n} {{t_fall + (1 - threshold)*ramp}} {high_n})",
    ]
    if held:
        lines += ["", "* HELD INPUTS", *held]
    lines += [
        "",
        "* The default sparse solver: with KLU the Newton steps of the extracted mcml_bias beside mcml_and2_x1",
        "* stalled at abstol and took ten times the iterations (CI budget, \"Sparse solver\")",
        f".option method=gear reltol={RELTOL:g} chgtol=1e-16 trtol=1 abstol=1e-12",
        "",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "let ramp_value = @vramp[dc]",
        f"let stop_value = {2 * LEAD_NS + 2 * SETTLE_NS:g}e-9 + 3*ramp_value",
        f"tran 1p $&stop_value 0 {MAX_STEP_PS}p",
        "* The transient's first point is its operating point, before either edge; every figure is made",
        "* in the transient's plot, so that print names none by its plot",
        "let ramp_s = ramp_value",
        f"let vol = v({first_low})[0]",
        f"let voh = v({first_high})[0]",
        "let i_standing = vcell#branch[0]",
        "print vol voh i_standing ramp_s",
        f"wrdata {WAVES} v({node}) v({node}_n) v({true_out}) v({complement}) vcell#branch va#branch va_n#branch",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def leakage_deck_text(cell, settings, fixture, logic):
    lines = [
        f"{cell} standing current in every input state",
        "",
        "* STATE",
        "* Each input's level is altered for each point, 1 for high",
        ".param " + " ".join(f"state_{pin.lower()}=0" for pin in logic.inputs),
        "",
        "* SUPPLY AND FIXTURE",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        *fixture.strip().splitlines(),
        "",
        "* CELL",
        "vcell VDD vdd_cell 0",
        f"xdut {' '.join(port.lower() for port in PORTS[cell][:-4])} vdd_cell VSS VRFN VRFP {cell}",
        "",
        "* INPUTS",
    ]
    for pin in logic.inputs:
        low, high = _levels(settings, pin)
        low_n, high_n = _levels(settings, f"{pin}_N")
        state = f"state_{pin.lower()}"
        lines += [
            f"v{pin.lower()} {pin.lower()} 0 {{{low[1:-1]} + {state}*(({high[1:-1]}) - ({low[1:-1]}))}}",
            f"v{pin.lower()}_n {pin.lower()}_n 0 {{{high_n[1:-1]} - {state}*(({high_n[1:-1]}) - ({low_n[1:-1]}))}}",
        ]
    true_out, complement = (port.lower() for port in logic.outputs)
    lines += ["", ".control", "op", "let i_standing = i(vcell)", f"let level_y = v({true_out})", f"let level_y_n = v({complement})",
              "print i_standing level_y level_y_n", ".endc", ".end", ""]
    return "\n".join(lines)


def _spice_expression(level):
    text = str(level)
    if not re.fullmatch(r"[\w\s.+\-*/()]+", text):
        raise CharacteriseError(f"level {level!r} is no arithmetic on vdd and the corner's params")
    return f"{{{text}}}"


# SESSION

def points_of(slews_ns, loads_ff):
    return [{"slew": f"{slew}n", "load": f"{load}f"} for slew in slews_ns for load in loads_ff]


def _netlists(cell, extracted):
    netlists = [Path(extracted) / f"{name}.spice" for name in (cell, "mcml_bias")]
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run signoff extract on the configuration first")
    return netlists


def _level_values(settings, pin, corner):
    low, high = settings.get("levels", {}).get(pin, ["vdd - 0.3", "vdd"])
    names = {"vdd": corner.vdd, **corner.params}
    return tuple(float(eval(str(level), {"__builtins__": {}}, names)) for level in (low, high))


def _number(value):
    return f"{value:.9g}"


def point_alters(settings, corner, plan, slews_ns, loads_ff):
    """The control lines that set each point of points_of(slews_ns, loads_ff) in place: the loads, the input
    pair's edges and the ramp probe.

    They give the circuit that the deck's parameters give at that slew and load, without the reset that
    would parse the bias cell again at every point."""
    low, high = _level_values(settings, plan.pin, corner)
    low_n, high_n = _level_values(settings, f"{plan.pin}_N", corner)
    share = DELAY_SHARE

    def lines(index, point):
        row, column = divmod(index, len(loads_ff))
        slew, load = slews_ns[row] * 1e-9, loads_ff[column] * 1e-15
        ramp = slew / (SLEW_SHARE_HIGH - SLEW_SHARE_LOW)
        t_rise = LEAD_NS * 1e-9 + ramp
        t_fall = t_rise + ramp + SETTLE_NS * 1e-9
        pin = [0, low, t_rise - share * ramp, low, t_rise + (1 - share) * ramp, high, t_fall - (1 - share) * ramp, high, t_fall + share * ramp, low]
        pin_n = [0, high_n, t_rise - (1 - share) * ramp, high_n, t_rise + share * ramp, low_n, t_fall - share * ramp, low_n, t_fall + (1 - share) * ramp, high_n]
        return [
            f"alter cload_y = {_number(load)}",
            f"alter cload_y_n = {_number(load)}",
            "alter @va[pwl] = [ " + " ".join(_number(value) for value in pin) + " ]",
            "alter @va_n[pwl] = [ " + " ".join(_number(value) for value in pin_n) + " ]",
            f"alter vramp dc = {_number(ramp)}",
        ]

    return lines


def simulate(cell, corner, settings, fixture, extracted, folder, slews_ns=DENSE_SLEWS_NS, loads_ff=DENSE_LOADS_FF, plan=None, logic=None, reset=False):
    """One session of a plan over the points; each point is set in place by alter lines, or with reset by
    the deck's own parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlists = _netlists(cell, extracted)
    logic = logic or cell_logic(cell)
    plan = plan or plans_of(logic)[0]
    deck_path = folder / "characterise.sp"
    deck_path.write_text(deck_text(cell, settings, fixture, plan, logic))
    (folder / WAVES).unlink(missing_ok=True)
    points = points_of(slews_ns, loads_ff)
    begin = time.monotonic()
    lines = None if reset else point_alters(settings, corner, plan, slews_ns, loads_ff)
    session = run_session(read_deck(deck_path), corner, points, netlists, ["vol", "voh", "i_standing", "ramp_s"], folder, lines)
    seconds = time.monotonic() - begin
    waves = read_waves(folder / WAVES, len(points))
    return session, waves, seconds


def static_states(cell, corner, settings, fixture, extracted, folder, logic):
    """{input state: (current of the cell's own supply, level of the true output, level of its complement)}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "leakage.sp"
    deck_path.write_text(leakage_deck_text(cell, settings, fixture, logic))
    states = list(itertools.product((0, 1), repeat=len(logic.inputs)))
    points = [{f"state_{pin.lower()}": level for pin, level in zip(logic.inputs, state)} for state in states]
    session = run_session(read_deck(deck_path), corner, points, _netlists(cell, extracted), ["i_standing", "level_y", "level_y_n"], folder)
    return {state: (figures["i_standing"], figures["level_y"], figures["level_y_n"]) for state, figures in zip(states, session.figures)}


def state_when(logic, state):
    return " & ".join(f"{pin} & !{pin}_N" if level else f"!{pin} & {pin}_N" for pin, level in zip(logic.inputs, state))


def plan_levels(corner, logic, plan, states):
    """Each output's own levels in the two states of a plan, as thresholds of its edges."""
    found = []
    for index in (1, 2):
        values = [states[tuple({plan.pin: level, **dict(plan.side)}[pin] for pin in logic.inputs)][index] for level in (0, 1)]
        found.append(Thresholds(corner.vdd, min(values), max(values)))
    return found


def read_waves(path, count):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacteriseError(f"no waves in {path}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise CharacteriseError(f"{path}:{number}: {len(words)} columns, {len(COLUMNS)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: garbled number in '{line.strip()}'") from None
    data = np.array(rows)
    if not data.size or not np.isfinite(data).all():
        raise CharacteriseError(f"{path}: no finite waves")
    starts = np.flatnonzero(np.diff(data[:, 0]) < 0) + 1
    runs = np.split(data, starts)
    if len(runs) != count:
        raise CharacteriseError(f"{path}: {len(runs)} transient runs, {count} expected")
    return [dict(zip(COLUMNS, run.T)) for run in runs]


# MEASURES

def crossings(times, volts, level, rising):
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1])


def crossing(times, volts, level, rising, after, before, what):
    found = crossings(times, volts, level, rising)
    found = found[(found >= after) & (found < before)]
    if not len(found):
        raise CharacteriseError(f"{what} never crosses {level:.4f} V")
    return float(found[0])


def edge(wave, pin, rising, start, end, reference, thresholds, where):
    times, volts = wave["time"], wave[pin]
    direction = "rise" if rising else "fall"
    what = f"{where}, {pin} {direction}"
    middle = crossing(times, volts, thresholds.middle, rising, start, end, f"{what} at the delay level")
    lower = crossing(times, volts, thresholds.lower, rising, start, end, f"{what} at the lower slew level")
    upper = crossing(times, volts, thresholds.upper, rising, start, end, f"{what} at the upper slew level")
    return middle - reference, abs(upper - lower)


def energy(wave, start, end, vdd, standing, load, outputs=2):
    """Supply energy of the cell beyond its standing current, less each switching output's C VDD^2 / 2."""
    times, amperes = wave["time"], wave["i_cell"] - standing
    inside = (times >= start) & (times <= end)
    joules = vdd * np.trapezoid(amperes[inside], times[inside])
    return joules - outputs * load * vdd**2 / 2


def pin_charge(wave, pin, start, end):
    times, amperes = wave["time"], -wave[f"i_{pin}"]
    inside = (times >= start) & (times <= end)
    settled = amperes[inside][-1]
    return float(np.trapezoid(amperes[inside] - settled, times[inside]))


# TABLES

@dataclass
class Arc:
    pin: str
    related: str
    sense: str
    delay: dict  # edge of the output: slews x loads, in seconds
    slew: dict
    when: str = ""


def measure(cell, corner_name, session, waves, thresholds, slews_ns, loads_ff, levels, pin="A", sense=1, outputs=("Y", "Y_N"), thresholds_n=None):
    """Tables of one arc plan, each keyed by the edge of the output it describes; each output has its own levels."""
    thresholds_n = thresholds_n or thresholds
    shape = (len(slews_ns), len(loads_ff))
    keys = [f"{kind}_{edge}" for kind in ("delay", "slew", "energy", "delay_n", "slew_n") for edge in ("rise", "fall")]
    tables = {key: np.zeros(shape) for key in keys}
    charges = {pin: [], f"{pin}_N": []}
    true_out, complement = outputs
    for index, (figures, wave) in enumerate(zip(session.figures, waves)):
        row, column = divmod(index, len(loads_ff))
        ramp = figures["ramp_s"]
        t_rise = LEAD_NS * 1e-9 + ramp
        t_fall = t_rise + ramp + SETTLE_NS * 1e-9
        end = wave["time"][-1]
        where = f"{cell} {corner_name}, slew {slews_ns[row]} ns, load {loads_ff[column]} fF"
        start_rise, start_fall = t_rise - ramp, t_fall - ramp
        for start, stop, reference, key in ((start_rise, start_fall, t_rise, "rise"), (start_fall, end, t_fall, "fall")):
            rising = (key == "rise") == (sense > 0)
            edge_y, edge_y_n = ("rise", "fall") if rising else ("fall", "rise")
            delay, slew = edge(wave, "y", rising, start, stop, reference, thresholds, f"{where}, arc {pin} to {true_out}")
            tables[f"delay_{edge_y}"][row, column], tables[f"slew_{edge_y}"][row, column] = delay, slew
            delay, slew = edge(wave, "y_n", not rising, start, stop, reference, thresholds_n, f"{where}, arc {pin} to {complement}")
            tables[f"delay_n_{edge_y_n}"][row, column], tables[f"slew_n_{edge_y_n}"][row, column] = delay, slew
            tables[f"energy_{edge_y}"][row, column] = energy(wave, start, stop, thresholds.vdd, figures["i_standing"], loads_ff[column] * 1e-15)
        for column_name, name in (("a", pin), ("a_n", f"{pin}_N")):
            swing = levels[name]
            charges[name] += [abs(pin_charge(wave, column_name, start_rise, start_fall)) / swing,
                              abs(pin_charge(wave, column_name, start_fall, end)) / swing]
    for key, values in tables.items():
        if not np.isfinite(values).all():
            raise CharacteriseError(f"{cell} {corner_name}: {key} holds a value that is not finite")
    return tables, charges


# SIDE STATES

def slowest(tables_by_state):
    """Point by point, the slowest of the delay tables that the side states allowed by an arc's when give."""
    if not tables_by_state:
        raise CharacteriseError("no side state gives a delay")
    stacked = np.array([np.asarray(table, float) for table in tables_by_state.values()])
    if stacked.ndim != 3 or len({table.shape for table in stacked}) != 1:
        raise CharacteriseError("the side states' tables differ in shape")
    if not np.isfinite(stacked).all():
        raise CharacteriseError("a side state's table holds a value that is not finite")
    return stacked.max(axis=0)


# BENDS

def bend(low, middle, high, x_low, x_middle, x_high, slew):
    # signoff's own measure of a bend, so that a point added here is one it would look for
    guess = low + (high - low) * (x_middle - x_low) / (x_high - x_low)
    return abs(middle - guess) / (abs(middle) + slew / 4 + 2e-12)


def kept_indices(axis, tables, slews_s, along):
    """Every BASE_EVERY-th index of the dense axis, and the ones between where any table bends."""
    count = len(axis)
    if count < 2 * BASE_EVERY + 1 or (count - 1) % BASE_EVERY:
        raise CharacteriseError(f"a dense axis of {count} points has no base of every {BASE_EVERY}th point")
    kept = set(range(0, count, BASE_EVERY))
    for middle in range(1, count - 1, BASE_EVERY):
        for table in tables:
            lines = table if along == 1 else table.T
            for other, line in enumerate(lines):
                slew = slews_s[middle] if along == 0 else slews_s[other]
                if bend(line[middle - 1], line[middle], line[middle + 1], axis[middle - 1], axis[middle], axis[middle + 1], slew) > BEND_SHARE:
                    kept.add(middle)
    return sorted(kept)


# LIBERTY

def number_list(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def table_lines(kind, template, values, scale, indent):
    rows = ", \\\n".join(f'{indent}    "{number_list(row, scale)}"' for row in values)
    return [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\", rows + " \\", f"{indent}  );", f"{indent}}}"]


@dataclass
class CellView:
    cell: str
    area: float
    slews: list  # ns
    loads: list  # fF
    leakage: dict  # when: watts
    capacitance: dict  # input pin: farads
    outputs: list  # (pin, function, arcs, {related pin: {edge: energy table}})
    levels: tuple  # lowest VOL and highest VOH of its outputs, volts
    max_capacitance: dict = None  # output pin: fF


def library_text(corner, views, command):
    lowest = min(view.levels[0] for view in views)
    highest = max(view.levels[1] for view in views)
    lines = [
        f"/* Written by best_tail.characterise: {command} */",
        f"library (mcml_{corner.name}) {{",
        '  delay_model : table_lookup;',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        '  capacitive_load_unit (1, ff);',
        f"  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  /* Every threshold is a share of the pin's own levels: VDD - 0.3 V to VDD on an MCML input,",
        f"     the measured VOL and VOH of each arc on an MCML output ({lowest:.4f} V to {highest:.4f} V at this corner), 0 to VDD on a CMOS pin */",
        f"  input_threshold_pct_rise : {100 * DELAY_SHARE:g};",
        f"  input_threshold_pct_fall : {100 * DELAY_SHARE:g};",
        f"  output_threshold_pct_rise : {100 * DELAY_SHARE:g};",
        f"  output_threshold_pct_fall : {100 * DELAY_SHARE:g};",
        f"  slew_lower_threshold_pct_rise : {100 * SLEW_SHARE_LOW:g};",
        f"  slew_lower_threshold_pct_fall : {100 * SLEW_SHARE_LOW:g};",
        f"  slew_upper_threshold_pct_rise : {100 * SLEW_SHARE_HIGH:g};",
        f"  slew_upper_threshold_pct_fall : {100 * SLEW_SHARE_HIGH:g};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {DENSE_SLEWS_NS[-1]:g};",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
    ]
    for view in views:
        for kind, name in (("lu_table_template", f"delay_{view.cell}"), ("power_lut_template", f"energy_{view.cell}")):
            lines += [
                f"  {kind} ({name}) {{",
                "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{number_list(view.slews, 1)}");',
                f'    index_2 ("{number_list(view.loads, 1)}");',
                "  }",
            ]
    for view in views:
        lines += cell_lines(view)
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(view):
    time_template, power_template = f"delay_{view.cell}", f"energy_{view.cell}"
    lines = [
        f"  cell ({view.cell}) {{",
        f"    area : {view.area:.4f};",
        f"    cell_leakage_power : {np.mean(list(view.leakage.values())) * 1e9:.6g};",
    ]
    for when, watts in view.leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts * 1e9:.6g};", "    }"]
    lines += [
        "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
        "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }",
    ]
    for pin, farads in view.capacitance.items():
        lines += [
            f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            f"      capacitance : {farads * 1e15:.4f};", "    }",
        ]
    for output, function, arcs, energies in view.outputs:
        lines += [
            f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            f"      max_capacitance : {view.max_capacitance[output]:.2f};",
        ]
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                lines += table_lines(f"cell_{edge}", time_template, arc.delay[edge], 1e-9, "        ")
                lines += table_lines(f"{edge}_transition", time_template, arc.slew[edge], 1e-9, "        ")
            lines += ["      }"]
        for related, tables in energies.items():
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_power", power_template, tables[edge], 1e-15, "        ")
            lines += ["      }"]
        lines += ["    }"]
    lines += ["  }"]
    return lines


def timing_groups(liberty_text):
    """(cell, pin, the pin's group, related pin, timing group) for every timing group of the library."""
    for cell, cell_body in blocks(liberty_text, "cell"):
        for pin, pin_body in blocks(cell_body, "pin"):
            for _, timing in blocks(pin_body, "timing"):
                related = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', timing)
                if not related:
                    raise CharacteriseError(f"{cell}: a timing group of {pin} has no related_pin")
                yield cell, pin, pin_body, related[1], timing


def negative_delays(liberty_text):
    """Every delay entry below zero, as (cell, pin, related pin, table, value in ns)."""
    found = []
    try:
        for cell, pin, _, related, timing in timing_groups(liberty_text):
            for kind in ("cell_rise", "cell_fall"):
                found += [(cell, pin, related, kind, value) for value in table_values(timing, kind) if value < 0]
    except VerilogError as error:
        raise CharacteriseError(f"Liberty: {error}") from None
    return found


def lef_area(path, cell):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacteriseError(f"cannot read {path}") from None
    found = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not found:
        raise CharacteriseError(f"{path} gives no SIZE for {cell}")
    return float(found[1]) * float(found[2])


# CORNER

def plan_result(cell, corner, settings, fixture, extracted, folder, logic, plan, states):
    """The tables of one plan: one session over every point, measured on the output levels of its states."""
    levels = {pin: _level_swing(settings, pin, corner) for source in logic.inputs for pin in (source, f"{source}_N")}
    session, waves, seconds = simulate(cell, corner, settings, fixture, extracted, folder / plan.name, plan=plan, logic=logic)
    first = session.figures[0]
    if any(abs(figures[key] - first[key]) > 1e-6 for figures in session.figures for key in ("vol", "voh")):
        raise CharacteriseError(f"{cell} {corner.name}, {plan.name}: VOL and VOH differ between points of one session")
    thresholds, thresholds_n = plan_levels(corner, logic, plan, states)
    tables, charges = measure(cell, corner.name, session, waves, thresholds, DENSE_SLEWS_NS, DENSE_LOADS_FF, levels, plan.pin, plan.sense, logic.outputs, thresholds_n)
    return {"plan": plan, "tables": tables, "charges": charges, "thresholds": (thresholds, thresholds_n), "session": session, "seconds": seconds}


@dataclass
class CellCorner:
    cell: str
    corner: Corner
    settings: dict
    fixture: str
    lef: Path
    logic: object = None

    def __post_init__(self):
        self.logic = cell_logic(self.cell)

    def folder(self, work):
        return Path(work) / self.cell / self.corner.name


def characterise(cells, corner_names, outs, config=CONFIG, extracted=EXTRACTED, work=WORK, lefs=None, command="", workers=1):
    """A Liberty file of the cells at each corner. Every plan of every cell and corner waits in one pool of
    `workers` sessions, so that no core stands idle while another corner finishes."""
    if isinstance(corner_names, str):
        corner_names, outs = [corner_names], [outs]
    if len(corner_names) != len(outs):
        raise CharacteriseError(f"{len(corner_names)} corners and {len(outs)} output files")
    jobs = []
    for corner_name in corner_names:
        for cell in cells:
            corners, settings, fixture = read_settings(config, cell)
            jobs.append(CellCorner(cell, corner_named(corners, corner_name), settings, fixture, Path((lefs or {}).get(cell, f"lef/{cell}.lef"))))

    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    try:
        # The static states come first, because every output's thresholds are its own levels in them
        states = list(pool.map(lambda job: static_states(job.cell, job.corner, job.settings, job.fixture, extracted, job.folder(work) / "states", job.logic), jobs))
        futures = [[pool.submit(plan_result, job.cell, job.corner, job.settings, job.fixture, extracted, job.folder(work), job.logic, plan, state)
                    for plan in plans_of(job.logic)] for job, state in zip(jobs, states)]
        results = [[future.result() for future in row] for row in futures]
    finally:
        # A failed plan stops the stage without waiting for the plans that have not started
        pool.shutdown(wait=True, cancel_futures=True)

    stats = {}
    for corner_name, out in zip(corner_names, outs):
        views, corner = [], next(job.corner for job in jobs if job.corner.name == corner_name)
        for job, state, found in zip(jobs, states, results):
            if job.corner.name != corner_name:
                continue
            leakage = {state_when(job.logic, key): job.corner.vdd * values[0] for key, values in state.items()}
            view = finish(job.cell, job.corner, job.logic, found, leakage, lef_area(job.lef, job.cell))
            views.append(view)
            runs = sum(len(result["session"].figures) for result in found)
            seconds = sum(result["seconds"] for result in found)
            stats[job.cell, corner_name] = {"runs": runs, "seconds": seconds, "seconds_per_run": seconds / runs, "slews": view.slews, "loads": view.loads}
        path = Path(out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library_text(corner, views, command))
    return stats


def load_at_limit(loads_ff, transitions_ns, limit_ns):
    """Largest load of a table, in fF, at which no row of transitions (slews x loads) passes the limit.

    A row is taken as linear between its loads, as a lookup reads it. The load is cut to 0.01 fF so
    that the value printed in Liberty still lies inside."""
    loads = np.asarray(loads_ff, dtype=float)
    table = np.asarray(transitions_ns, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(loads) or not np.all(np.isfinite(table)):
        raise CharacteriseError(f"a transition table of shape {table.shape} does not fit {len(loads)} loads")
    largest = loads[-1]
    for row in table:
        past = np.nonzero(row > limit_ns)[0]
        if not len(past):
            continue
        first = past[0]
        if first == 0:
            raise CharacteriseError(f"a transition of {row[0]:.4g} ns at the lightest load {loads[0]:g} fF passes the limit of {limit_ns:g} ns")
        low, high = row[first - 1], row[first]
        largest = min(largest, loads[first - 1] + (limit_ns - low) / (high - low) * (loads[first] - loads[first - 1]))
    return math.floor(largest * 100 + 1e-9) / 100


def _template_indices(liberty_text):
    templates = {}
    for name, body in blocks(liberty_text, "lu_table_template"):
        axes = []
        for axis in ("index_1", "index_2"):
            found = re.search(rf'{axis}\s*\(\s*"([^"]*)"\s*\)\s*;', body)
            if not found:
                raise CharacteriseError(f"Liberty: template {name} has no {axis}")
            axes.append([float(word) for word in found[1].split(",")])
        templates[name] = axes
    return templates


def transitions_past_limit(liberty_text):
    """Every transition above the library's default_max_transition at a load within its pin's max_capacitance.

    Each is (cell, pin, related pin, table, load in fF, value in ns); a row is read as linear between its
    loads, at each load of the index up to max_capacitance and at max_capacitance itself. The limit must
    lie within the input-slew index of every template, or a transition that meets it would still be
    looked up past the table."""
    limit = re.search(r"^\s*default_max_transition\s*:\s*([^;\s]+)\s*;", liberty_text, re.M)
    if not limit:
        raise CharacteriseError("Liberty: no default_max_transition")
    found = []
    try:
        limit = float(limit[1])
        templates = _template_indices(liberty_text)
        for name, (slews, _) in templates.items():
            if limit > max(slews):
                raise CharacteriseError(f"Liberty: default_max_transition {limit:g} ns lies past the slews of {name}, which end at {max(slews):g} ns")
        for cell, pin, pin_body, related, timing in timing_groups(liberty_text):
            ceiling = re.search(r"^\s*max_capacitance\s*:\s*([^;\s]+)\s*;", pin_body, re.M)
            if not ceiling:
                raise CharacteriseError(f"{cell}: output {pin} has no max_capacitance")
            ceiling = float(ceiling[1])
            for kind in ("rise_transition", "fall_transition"):
                template = re.search(rf"\b{kind}\s*\(\s*(\w+)\s*\)", timing)
                if not template or template[1] not in templates:
                    raise CharacteriseError(f"{cell}: {kind} of {pin} names no template of the library")
                slews, loads = templates[template[1]]
                values = np.array(table_values(timing, kind))
                if values.size != len(slews) * len(loads):
                    raise CharacteriseError(f"{cell}: {kind} of {pin} holds {values.size} values for {len(slews)} x {len(loads)}")
                if ceiling > loads[-1]:
                    raise CharacteriseError(f"{cell}: max_capacitance {ceiling:g} of {pin} lies past its loads, which end at {loads[-1]:g}")
                points = [load for load in loads if load < ceiling] + [ceiling]
                for row in values.reshape(len(slews), len(loads)):
                    found += [(cell, pin, related, kind, load, value) for load, value in zip(points, np.interp(points, loads, row)) if value > limit]
    except ValueError:
        raise CharacteriseError("Liberty: a transition limit, capacitance or index is no number") from None
    except VerilogError as error:
        raise CharacteriseError(f"Liberty: {error}") from None
    return found


def _level_swing(settings, pin, corner):
    low, high = _level_values(settings, pin, corner)
    return high - low


def check_load_range(cell, corner_name, loads_ff, capacitance):
    for pin, farads in capacitance.items():
        if not LIGHT_INPUTS[0] * farads <= loads_ff[0] * 1e-15 <= LIGHT_INPUTS[1] * farads or loads_ff[-1] * 1e-15 < HEAVY_INPUTS * farads:
            raise CharacteriseError(f"{cell} {corner_name}: the loads {loads_ff[0]:g} to {loads_ff[-1]:g} fF do not run from one input of {pin} ({farads * 1e15:.3g} fF) to {HEAVY_INPUTS:g}")


def finish(cell, corner, logic, results, leakage, area):
    """The cell's Liberty view from the tables of its arc plans."""
    slews_s = np.array(DENSE_SLEWS_NS) * 1e-9
    timing = [result["tables"][f"{kind}_{edge}"] for result in results for kind in ("delay", "slew", "delay_n", "slew_n") for edge in ("rise", "fall")]
    rows = kept_indices(slews_s, timing, slews_s, 0)
    columns = kept_indices(np.array(DENSE_LOADS_FF) * 1e-15, timing, slews_s, 1)
    pick = np.ix_(rows, columns)
    slews, loads = [DENSE_SLEWS_NS[i] for i in rows], [DENSE_LOADS_FF[i] for i in columns]

    capacitance = {}
    for pin in logic.inputs:
        for name in (pin, f"{pin}_N"):
            capacitance[name] = float(np.mean([value for result in results if result["plan"].pin == pin for value in result["charges"][name]]))
    check_load_range(cell, corner.name, loads, capacitance)

    true_out, complement = logic.outputs
    mirrored = {"rise": "fall", "fall": "rise"}
    names = {1: "positive_unate", -1: "negative_unate"}
    outputs = {true_out: ([], {}), complement: ([], {})}
    for pin in logic.inputs:
        own = [result for result in results if result["plan"].pin == pin]
        senses = {result["plan"].sense for result in own}
        # Side states of one sense share an arc, which takes the slowest of them; a pin of both senses
        # gets one arc for each side state, named by its when
        groups = [[result] for result in own] if len(senses) > 1 else [own]
        for group in groups:
            sense = group[0]["plan"].sense
            when = group[0]["plan"].when if len(senses) > 1 else ""
            for output, prefix, output_sense in ((true_out, "", sense), (complement, "_n", -sense)):
                delay = {edge: slowest({result["plan"].name: result["tables"][f"delay{prefix}_{edge}"] for result in group})[pick] for edge in ("rise", "fall")}
                slew = {edge: slowest({result["plan"].name: result["tables"][f"slew{prefix}_{edge}"] for result in group})[pick] for edge in ("rise", "fall")}
                arcs, _ = outputs[output]
                arcs.append(Arc(output, pin, names[output_sense], delay, slew, when))
                arcs.append(Arc(output, f"{pin}_N", names[-output_sense], delay, slew, when))
        # Both outputs switch on every edge, so each carries half of the edge's energy
        energy = {edge: slowest({result["plan"].name: result["tables"][f"energy_{edge}"] for result in own})[pick] / 2 for edge in ("rise", "fall")}
        outputs[true_out][1][pin] = energy
        outputs[complement][1][pin] = {edge: energy[mirrored[edge]] for edge in energy}

    limit = DENSE_SLEWS_NS[-1]
    max_capacitance = {}
    for output, (arcs, _) in outputs.items():
        tables = [arc.slew[edge] * 1e9 for arc in arcs for edge in ("rise", "fall")]
        max_capacitance[output] = min(load_at_limit(loads, table, limit) for table in tables)

    functions = {true_out: logic.function, complement: f"!{logic.function}"}
    levels = (min(level.vol for result in results for level in result["thresholds"]), max(level.voh for result in results for level in result["thresholds"]))
    return CellView(cell, area, slews, loads, leakage, capacitance,
                    [(output, functions[output], arcs, energies) for output, (arcs, energies) in outputs.items()], levels, max_capacitance)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, nargs="+", help="one or more corners of the limits file")
    parser.add_argument("--out", required=True, nargs="+", help="a Liberty file for each corner, in their order")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--lef-dir", default="lef", help="folder of the cells' LEF, for their area")
    parser.add_argument("--workers", type=int, default=1, help="ngspice sessions side by side, one thread each")
    args = parser.parse_args(argv)
    # The header names the command without --workers, which changes how long the run takes and not what it writes
    words = list(argv if argv is not None else sys.argv[1:])
    if "--workers" in words:
        at = words.index("--workers")
        del words[at:at + 2]
    command = " ".join(["python -m best_tail.characterise", *words])
    lefs = {cell: Path(args.lef_dir) / f"{cell}.lef" for cell in args.cells}
    try:
        stats = characterise(args.cells, args.corner, args.out, args.config, args.extracted, args.work, lefs, command, args.workers)
    except (CharacteriseError, BenchError, DeckError, ValueError) as error:
        print(f"characterise: {' '.join(args.corner)}: {error}", file=sys.stderr)
        return 1
    for (cell, corner), result in stats.items():
        print(f"{cell} {corner}: {result['runs']} runs, {result['seconds']:.0f} s of sessions, "
              f"{result['seconds_per_run']:.2f} s a run; slews {result['slews']} ns, loads {result['loads']} fF")
    print(f"wrote {' '.join(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
