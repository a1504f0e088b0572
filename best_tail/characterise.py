import argparse
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from best_tail.bench import BenchError, Corner, DeckError, read_deck, run_session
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
DENSE_SLEWS_NS = (0.03, 0.05, 0.08, 0.13, 0.2, 0.32, 0.5, 0.8, 1.2)
# One input of mcml_buf_x1 takes 4.0 fF to 4.2 fF at tt and ss, so the loads run from one input to eight
DENSE_LOADS_FF = (4.0, 6.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0, 33.0)
BASE_EVERY = 2
# A bend is where linear interpolation between the base points misses the point between them by
# more than this share, on signoff's measure of a bend
BEND_SHARE = 0.02
LIGHT_INPUTS, HEAVY_INPUTS = (0.5, 2.0), 6.0

LEAD_NS = 0.1
SETTLE_NS = 15.0
# 50 ps halves the run time of 20 ps and moves the tt tables by 0.8 % in delay and 1.6 % in slew at most;
# 100 ps moves the slews by up to 3 %
MAX_STEP_PS = 50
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

def deck_text(cell, settings, fixture):
    levels = settings.get("levels", {})
    low, high = (_spice_expression(level) for level in levels.get("A", ["vdd - 0.3", "vdd"]))
    low_n, high_n = (_spice_expression(level) for level in levels.get("A_N", ["vdd - 0.3", "vdd"]))
    rise_a = f"{{t_rise - threshold*ramp}}"
    fall_a = f"{{t_fall - (1 - threshold)*ramp}}"
    fall_a_n = f"{{t_rise - (1 - threshold)*ramp}}"
    rise_a_n = f"{{t_fall - threshold*ramp}}"
    lines = [
        f"{cell} characterisation, one rise and one fall of A with A_N its complement",
        "",
        "* POINT",
        "* slew and load are altered for each point, and the ramp in the control block",
        f".param slew=0.1n load=2f threshold={DELAY_SHARE} ramp=1n",
        f".param t_rise={{{LEAD_NS}n + ramp}} t_fall={{t_rise + ramp + {SETTLE_NS}n}}",
        "vslew slew_probe 0 {slew}",
        "",
        "* SUPPLY AND FIXTURE",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        *fixture.strip().splitlines(),
        "",
        "* CELL",
        "* The cell's own supply runs through vcell, so its current is read apart from the bias cell's",
        "vcell VDD vdd_cell 0",
        f"xdut a a_n y y_n vdd_cell VSS VRFN VRFP {cell}",
        "cload_y y 0 {load}",
        "cload_y_n y_n 0 {load}",
        "",
        "* INPUT PAIR",
        "* Each pin crosses the input threshold of its own levels at t_rise and t_fall",
        f"va a 0 pwl(0 {low} {rise_a} {low} {{t_rise + (1 - threshold)*ramp}} {high} {fall_a} {high} {{t_fall + threshold*ramp}} {low})",
        f"va_n a_n 0 pwl(0 {high_n} {fall_a_n} {high_n} {{t_rise + threshold*ramp}} {low_n} {rise_a_n} {low_n} {{t_fall + (1 - threshold)*ramp}} {high_n})",
        "",
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-12",
        "",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "op",
        "let vol = v(y)",
        "let voh = v(y_n)",
        "let vdd_level = v(VDD)",
        "let i_standing = i(vcell)",
        f"let ramp_value = v(slew_probe)/{SLEW_SHARE_HIGH - SLEW_SHARE_LOW}",
        f"let stop_value = {2 * LEAD_NS + 2 * SETTLE_NS}e-9 + 3*ramp_value",
        "let ramp_s = ramp_value",
        "print vol voh i_standing ramp_s",
        "alterparam ramp = $&ramp_value",
        "reset",
        f"tran 1p $&stop_value 0 {MAX_STEP_PS}p",
        f"wrdata {WAVES} v(a) v(a_n) v(y) v(y_n) vcell#branch va#branch va_n#branch",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _spice_expression(level):
    text = str(level)
    if not re.fullmatch(r"[\w\s.+\-*/()]+", text):
        raise CharacteriseError(f"level {level!r} is no arithmetic on vdd and the corner's params")
    return f"{{{text}}}"


# SESSION

def points_of(slews_ns, loads_ff):
    return [{"slew": f"{slew}n", "load": f"{load}f"} for slew in slews_ns for load in loads_ff]


def simulate(cell, corner, settings, fixture, extracted, folder, slews_ns=DENSE_SLEWS_NS, loads_ff=DENSE_LOADS_FF):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlists = [Path(extracted) / f"{name}.spice" for name in (cell, "mcml_bias")]
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run signoff extract on the configuration first")
    deck_path = folder / "characterise.sp"
    deck_path.write_text(deck_text(cell, settings, fixture))
    (folder / WAVES).unlink(missing_ok=True)
    points = points_of(slews_ns, loads_ff)
    begin = time.monotonic()
    session = run_session(read_deck(deck_path), corner, points, netlists, ["vol", "voh", "i_standing", "ramp_s"], folder)
    seconds = time.monotonic() - begin
    waves = read_waves(folder / WAVES, len(points))
    return session, waves, seconds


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


def measure(cell, corner_name, session, waves, thresholds, slews_ns, loads_ff, levels):
    shape = (len(slews_ns), len(loads_ff))
    keys = [f"{kind}_{edge}" for kind in ("delay", "slew", "energy", "delay_n", "slew_n") for edge in ("rise", "fall")]
    tables = {key: np.zeros(shape) for key in keys}
    charges = {"A": [], "A_N": []}
    for index, (figures, wave) in enumerate(zip(session.figures, waves)):
        row, column = divmod(index, len(loads_ff))
        ramp = figures["ramp_s"]
        t_rise = LEAD_NS * 1e-9 + ramp
        t_fall = t_rise + ramp + SETTLE_NS * 1e-9
        end = wave["time"][-1]
        where = f"{cell} {corner_name}, slew {slews_ns[row]} ns, load {loads_ff[column]} fF"
        start_rise, start_fall = t_rise - ramp, t_fall - ramp
        for start, stop, reference, key, other in ((start_rise, start_fall, t_rise, "rise", "fall"), (start_fall, end, t_fall, "fall", "rise")):
            delay, slew = edge(wave, "y", key == "rise", start, stop, reference, thresholds, f"{where}, arc A to Y")
            tables[f"delay_{key}"][row, column], tables[f"slew_{key}"][row, column] = delay, slew
            delay, slew = edge(wave, "y_n", key == "fall", start, stop, reference, thresholds, f"{where}, arc A to Y_N")
            tables[f"delay_n_{other}"][row, column], tables[f"slew_n_{other}"][row, column] = delay, slew
            tables[f"energy_{key}"][row, column] = energy(wave, start, stop, thresholds.vdd, figures["i_standing"], loads_ff[column] * 1e-15)
        for pin in ("a", "a_n"):
            swing = levels[pin.upper()]
            charges[pin.upper()] += [abs(pin_charge(wave, pin, start_rise, start_fall)) / swing,
                                     abs(pin_charge(wave, pin, start_fall, end)) / swing]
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


def library_text(cell, corner, thresholds, slews_ns, loads_ff, arcs, energies, capacitance, leakage, area, command):
    time_template, power_template = "delay_template", "energy_template"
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
        f"     VOL {thresholds.vol:.4f} V to VOH {thresholds.voh:.4f} V on an MCML output at this corner, 0 to VDD on a CMOS pin */",
        f"  input_threshold_pct_rise : {100 * DELAY_SHARE:g};",
        f"  input_threshold_pct_fall : {100 * DELAY_SHARE:g};",
        f"  output_threshold_pct_rise : {100 * DELAY_SHARE:g};",
        f"  output_threshold_pct_fall : {100 * DELAY_SHARE:g};",
        f"  slew_lower_threshold_pct_rise : {100 * SLEW_SHARE_LOW:g};",
        f"  slew_lower_threshold_pct_fall : {100 * SLEW_SHARE_LOW:g};",
        f"  slew_upper_threshold_pct_rise : {100 * SLEW_SHARE_HIGH:g};",
        f"  slew_upper_threshold_pct_fall : {100 * SLEW_SHARE_HIGH:g};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
    ]
    for kind, name in (("lu_table_template", time_template), ("power_lut_template", power_template)):
        lines += [
            f"  {kind} ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{number_list(slews_ns, 1)}");',
            f'    index_2 ("{number_list(loads_ff, 1)}");',
            "  }",
        ]
    lines += [
        f"  cell ({cell}) {{",
        f"    area : {area:.4f};",
        f"    cell_leakage_power : {np.mean(list(leakage.values())) * 1e9:.6g};",
    ]
    for when, watts in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts * 1e9:.6g};", "    }"]
    lines += [
        "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
        "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }",
    ]
    for pin in ("A", "A_N"):
        lines += [
            f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            f"      capacitance : {capacitance[pin] * 1e15:.4f};", "    }",
        ]
    for output, function in (("Y", "A"), ("Y_N", "!A")):
        lines += [
            f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            f"      max_capacitance : {loads_ff[-1]:g};",
        ]
        for arc in (arc for arc in arcs if arc.pin == output):
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for edge in ("rise", "fall"):
                lines += table_lines(f"cell_{edge}", time_template, arc.delay[edge], 1e-9, "        ")
                lines += table_lines(f"{edge}_transition", time_template, arc.slew[edge], 1e-9, "        ")
            lines += ["      }"]
        lines += ["      internal_power () {", '        related_pin : "A";']
        for edge in ("rise", "fall"):
            lines += table_lines(f"{edge}_power", power_template, energies[output][edge], 1e-15, "        ")
        lines += ["      }", "    }"]
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def negative_delays(liberty_text):
    """Every delay entry below zero, as (cell, pin, related pin, table, value in ns)."""
    found = []
    try:
        for cell, cell_body in blocks(liberty_text, "cell"):
            for pin, pin_body in blocks(cell_body, "pin"):
                for _, timing in blocks(pin_body, "timing"):
                    related = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', timing)
                    if not related:
                        raise CharacteriseError(f"{cell}: a timing group of {pin} has no related_pin")
                    for kind in ("cell_rise", "cell_fall"):
                        found += [(cell, pin, related[1], kind, value) for value in table_values(timing, kind) if value < 0]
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

def characterise(cell, corner_name, out, config=CONFIG, extracted=EXTRACTED, work=WORK, lef=None, command=""):
    corners, settings, fixture = read_settings(config, cell)
    corner = corner_named(corners, corner_name)
    session, waves, seconds = simulate(cell, corner, settings, fixture, extracted, Path(work) / cell / corner.name)
    levels = {pin: _level_swing(settings, pin, corner) for pin in ("A", "A_N")}
    first = session.figures[0]
    if any(abs(figures[key] - first[key]) > 1e-6 for figures in session.figures for key in ("vol", "voh")):
        raise CharacteriseError(f"{cell} {corner.name}: VOL and VOH differ between points of one session")
    thresholds = Thresholds(corner.vdd, first["vol"], first["voh"])
    tables, charges = measure(cell, corner.name, session, waves, thresholds, DENSE_SLEWS_NS, DENSE_LOADS_FF, levels)
    return finish(cell, corner, thresholds, tables, charges, session, waves, seconds, out, lef or f"lef/{cell}.lef", command)


def _level_swing(settings, pin, corner):
    low, high = settings.get("levels", {}).get(pin, ["vdd - 0.3", "vdd"])
    names = {"vdd": corner.vdd, **corner.params}
    values = [eval(str(level), {"__builtins__": {}}, names) for level in (low, high)]
    return values[1] - values[0]


def finish(cell, corner, thresholds, tables, charges, session, waves, seconds, out, lef, command):
    slews_s = np.array(DENSE_SLEWS_NS) * 1e-9
    timing = [tables[f"{kind}_{edge}"] for kind in ("delay", "slew", "delay_n", "slew_n") for edge in ("rise", "fall")]
    rows = kept_indices(slews_s, timing, slews_s, 0)
    columns = kept_indices(np.array(DENSE_LOADS_FF) * 1e-15, timing, slews_s, 1)
    pick = np.ix_(rows, columns)
    slews, loads = [DENSE_SLEWS_NS[i] for i in rows], [DENSE_LOADS_FF[i] for i in columns]

    # The pair switches together, so an arc from A and one from A_N share one edge
    delay = {edge: slowest({"A ^ A_N": tables[f"delay_{edge}"]})[pick] for edge in ("rise", "fall")}
    slew = {edge: tables[f"slew_{edge}"][pick] for edge in ("rise", "fall")}
    mirrored = {"rise": "fall", "fall": "rise"}
    delay_n = {edge: slowest({"A ^ A_N": tables[f"delay_n_{edge}"]})[pick] for edge in ("rise", "fall")}
    slew_n = {edge: tables[f"slew_n_{edge}"][pick] for edge in ("rise", "fall")}
    arcs = [
        Arc("Y", "A", "positive_unate", delay, slew), Arc("Y", "A_N", "negative_unate", delay, slew),
        Arc("Y_N", "A", "negative_unate", delay_n, slew_n), Arc("Y_N", "A_N", "positive_unate", delay_n, slew_n),
    ]
    # Both outputs switch on every edge, so each carries half of the edge's energy
    energy = {edge: tables[f"energy_{edge}"][pick] / 2 for edge in ("rise", "fall")}
    energies = {"Y": energy, "Y_N": {edge: energy[mirrored[edge]] for edge in energy}}

    capacitance = {pin: float(np.mean(values)) for pin, values in charges.items()}
    for pin, farads in capacitance.items():
        if not LIGHT_INPUTS[0] * farads <= loads[0] * 1e-15 <= LIGHT_INPUTS[1] * farads or loads[-1] * 1e-15 < HEAVY_INPUTS * farads:
            raise CharacteriseError(f"{cell} {corner.name}: the loads {loads[0]:g} to {loads[-1]:g} fF do not run from one input of {pin} ({farads * 1e15:.3g} fF) to {HEAVY_INPUTS:g}")
    leakage = {"!A & A_N": corner.vdd * session.figures[0]["i_standing"], "A & !A_N": corner.vdd * _settled_current(waves[0])}
    text = library_text(cell, corner, thresholds, slews, loads, arcs, energies, capacitance, leakage, lef_area(lef, cell), command)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return {"runs": len(session.figures), "seconds": seconds, "seconds_per_run": session.seconds_per_point, "slews": slews, "loads": loads}


def _settled_current(wave):
    # The high state holds between the settled rise and the start of the fall
    times = wave["time"]
    ramp_end = times[np.argmax(wave["a"] >= wave["a"].max() - 1e-6)]
    fall_start = times[len(times) - 1 - np.argmax((wave["a"] >= wave["a"].max() - 1e-6)[::-1])]
    inside = (times > fall_start - 0.5e-9) & (times <= fall_start) & (times > ramp_end)
    if not inside.any():
        raise CharacteriseError("no settled high state before the fall")
    return float(np.mean(wave["i_cell"][inside]))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.characterise")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--lef")
    args = parser.parse_args(argv)
    command = " ".join(["python -m best_tail.characterise", *(argv if argv is not None else sys.argv[1:])])
    try:
        result = characterise(args.cell, args.corner, args.out, args.config, args.extracted, args.work, args.lef, command)
    except (CharacteriseError, BenchError, DeckError, ValueError) as error:
        print(f"characterise: {args.corner}: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} {args.corner}: {result['runs']} runs in one session, {result['seconds']:.0f} s, "
          f"{result['seconds_per_run']:.2f} s a run; slews {result['slews']} ns, loads {result['loads']} fF; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
