import argparse
import math
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from best_tail.bench import read_figure

LIBRARY_CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "sf", "sf_cold", "fs", "fs_cold")  # at 1.2 V
DC_CORNERS = ("tt", "ss", "ss_cold", "ff", "sf", "sf_cold", "fs", "fs_cold")
# NM, CMRR and VSR are smallest at ff_hot, where the fast devices leak most at 125 C
MARGIN_CORNERS = LIBRARY_CORNERS
TRAN_CORNERS = ("tt", "ss")
SUPPLY_CORNERS = ("tt", "ss", "ff", "ff_hot")
BIAS_CORNERS = LIBRARY_CORNERS
LEVELS = (1, 2)  # tree levels, from the tail up
CURRENTS = tuple(f"i_{branch}_{level}" for level in LEVELS for branch in ("on", "off", "tail"))

PASS, FAIL, NOT_RUN, ONE_LEVEL = "pass", "fail", "not run", "one level"


class ConstraintError(Exception):
    def __init__(self, where, reason):
        self.where, self.reason = where, reason
        super().__init__(f"{where}: {reason}")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    corners: tuple
    low: float = None
    high: float = None
    unit: str = ""
    levels: int = 1  # tree levels a cell needs before the row applies


# SPECIFICATION

ROWS = (
    Row("swing_y", "swing_y", DC_CORNERS, low=0.27, high=0.33, unit="V"),
    Row("swing_y_n", "swing_y_n", DC_CORNERS, low=0.27, high=0.33, unit="V"),
    # A two-level cell's output swings between several levels, so the smallest swing above and the
    # largest below must both lie in the window
    Row("swing_y_max", "swing_y_max", DC_CORNERS, high=0.33, unit="V", levels=2),
    Row("swing_y_n_max", "swing_y_n_max", DC_CORNERS, high=0.33, unit="V", levels=2),

    # Hu and Zou, "Near-threshold Computing and Performance Optimization of MOS Current Mode
    # Logic Circuits", section "Analysis modeling of MCML circuits": the pseudo-code of the figure
    # "Optimization procedure for near-threshold MCML circuits" writes NM <= 0.4 dV and Av <= 1.4.
    # Both are lower bounds here, as in equations 14 and 19 of "Optimization of MCML circuits".
    Row("av", "av", DC_CORNERS, low=1.4),
    Row("nm", "nm", MARGIN_CORNERS, low=0.12, unit="V"),  # 0.4 of the nominal 0.3 V swing

    Row("cmrr", "cmrr", MARGIN_CORNERS, low=20),

    # Hu and Zou, "Near-threshold Computing and Performance Optimization of MOS Current Mode
    # Logic Circuits", section "Analysis modeling of MCML circuits", "Voltage swing ratio": 0.97 per
    # level gives 0.97 x 0.97 = 0.941 over two levels and misses the stated 95 %, so each level
    # must reach 0.975 (0.975 x 0.975 = 0.951).
    Row("vsr_1", "vsr_1", MARGIN_CORNERS, low=0.975),
    Row("vsr_2", "vsr_2", MARGIN_CORNERS, low=0.975, levels=2),
    Row("vsr", "vsr", MARGIN_CORNERS, low=0.95),

    Row("ssr", "ssr", TRAN_CORNERS, high=5),

    # Hu and Zou, "Near-threshold Computing and Performance Optimization of MOS Current Mode
    # Logic Circuits", section "Analysis modeling of MCML circuits", equation 8 of "Optimization of
    # MCML circuits" asks for td = t_required. Sizes sit on a discrete grid, so a
    # point passes at td <= t_required and the loop keeps the smallest device that does.
    Row("delay_tt", "delay_ps", ("tt",), high=72, unit="ps"),
    Row("delay_ss", "delay_ps", ("ss",), high=113, unit="ps"),
    Row("delay_tt_nt", "delay_ps", ("tt_nt",), high=2000, unit="ps"),
    Row("delay_ss_nt", "delay_ps", ("ss_nt",), high=2000, unit="ps"),

    Row("supply_ripple", "ripple_db", SUPPLY_CORNERS, high=-20, unit="dB"),
    Row("supply_mean_step", "mean_step_pct", SUPPLY_CORNERS, high=2, unit="%"),
)
# mcml_bias, with one buffer and with 4 pF on its rails; the layout stage judges these on its bias bench
BIAS_ROWS = (
    Row("bias_phase_margin", "phase_margin_deg", BIAS_CORNERS, low=60, unit="deg"),
    Row("bias_replica_swing", "replica_swing", BIAS_CORNERS, low=0.27, high=0.33, unit="V"),
)
ROW_BY_NAME = {row.name: row for row in ROWS + BIAS_ROWS}
CORNERS = tuple(dict.fromkeys(corner for row in ROWS for corner in row.corners))


def rows_at(names, corners):
    """The named rows judged at the given corners, each less the 1.2 V corners that it does not name."""
    rows = []
    for name in names:
        row = ROW_BY_NAME[name]
        rows.append(replace(row, corners=tuple(corner for corner in corners if corner in row.corners or corner not in LIBRARY_CORNERS)))
    return rows


UNDEFINED_REASONS = {
    "nm": "no unity-gain point",
    "delay_ps": "edge never crosses",
    "ssr": "edge never crosses",
}


# RESULTS

@dataclass
class Judgement:
    corner: str
    value: float  # None where the figure has no value
    passed: bool
    margin: float  # distance inside the nearer limit, negative outside
    reason: str = ""


@dataclass
class RowResult:
    row: Row
    status: str
    judgements: list = field(default_factory=list)
    not_run: tuple = ()
    worst: Judgement = None

    @property
    def passed(self):
        return self.status != FAIL

    def summary(self):
        text = f"{self.row.name}: {self.status}"
        if self.worst is not None:
            if self.worst.value is None:
                text += f", worst at {self.worst.corner} ({self.worst.reason})"
            else:
                text += f", worst {self.worst.value:.4g}{_unit(self.row)} at {self.worst.corner}"
        failing = [judgement for judgement in self.judgements if not judgement.passed]
        if failing:
            text += "; fails at " + ", ".join(f"{judgement.corner} ({judgement.reason})" for judgement in failing)
        if self.not_run:
            text += (" at " if self.status == NOT_RUN else "; not run at ") + ", ".join(self.not_run)
        return text


@dataclass
class Verdict:
    rows: list

    @property
    def passed(self):
        return all(result.passed for result in self.rows)

    @property
    def failures(self):
        return [result for result in self.rows if result.status == FAIL]

    @property
    def not_run(self):
        return {result.row.name: result.not_run for result in self.rows if result.not_run}

    def row(self, name):
        for result in self.rows:
            if result.row.name == name:
                return result
        raise KeyError(name)

    def summary(self):
        return "\n".join(result.summary() for result in self.rows)


# FIGURES

def _unit(row):
    return f" {row.unit}" if row.unit else ""


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def figure_value(figures, name, where):
    flag = figures.get(f"{name}_defined")
    if flag is not None and (not _is_number(flag) or flag not in (0, 1)):
        raise ConstraintError(where, f"{name}_defined = {flag!r} is neither 0 nor 1")
    value = figures.get(name)
    if value is None:
        if flag == 0:
            return None
        raise ConstraintError(where, f"no {name} and no {name}_defined = 0")
    if flag == 0:
        raise ConstraintError(where, f"{name} has a value although {name}_defined = 0")
    if not _is_number(value):
        raise ConstraintError(where, f"{name} = {value!r} is not a finite number")
    return float(value)


def _has(figures, name):
    return name in figures or f"{name}_defined" in figures


def derive(figures, where="figures"):
    derived, ratios = {}, []
    for level in LEVELS:
        on, off, tail = f"i_on_{level}", f"i_off_{level}", f"i_tail_{level}"
        if level > 1 and not any(_has(figures, name) for name in (on, off, tail)):
            break
        on_current = figure_value(figures, on, where)
        tail_current = figure_value(figures, tail, where)
        name = f"vsr_{level}"
        if on_current is None or tail_current is None:
            derived[name], derived[f"{name}_defined"] = None, 0
            ratios.append(None)
            continue
        if tail_current <= 0:
            raise ConstraintError(where, f"{tail} = {tail_current:g} is not a positive tail current")
        derived[name] = on_current / tail_current
        ratios.append(derived[name])
    if None in ratios:
        derived["vsr"], derived["vsr_defined"] = None, 0
    else:
        derived["vsr"] = math.prod(ratios)
    return derived


def read_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConstraintError(path, f"cannot read: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        try:
            figure = read_figure(line, CURRENTS)
        except ValueError as error:
            raise ConstraintError(f"{path}:{number}", f"garbled line '{line.strip()}', {error}") from None
        if figure:
            name, value = figure
            if name in figures:
                raise ConstraintError(f"{path}:{number}", f"{name} is printed twice, the log must hold one point")
            figures[name] = value
    return figures


# CHECK

def _judge(row, corner, value):
    if value is None:
        reason = UNDEFINED_REASONS.get(row.figure, f"{row.figure} has no value")
        return Judgement(corner, None, False, -math.inf, reason)
    margins, reason = [], ""
    if row.low is not None:
        margins.append(value - row.low)
        if value < row.low:
            reason = f"{value:.4g}{_unit(row)} under {row.low:g}{_unit(row)}"
    if row.high is not None:
        margins.append(row.high - value)
        if value > row.high:
            reason = f"{value:.4g}{_unit(row)} over {row.high:g}{_unit(row)}"
    return Judgement(corner, value, not reason, min(margins), reason)


def check(figures_by_corner, rows=None):
    unknown = [corner for corner in figures_by_corner if corner not in CORNERS]
    if unknown:
        raise ConstraintError("run", f"corner {', '.join(unknown)} is not a corner of the specification")
    try:
        selected = ROWS if rows is None else [row if isinstance(row, Row) else ROW_BY_NAME[row] for row in rows]
    except KeyError as error:
        raise ConstraintError("rows", f"no row named {error.args[0]}") from None

    # VSR is always taken from the currents, so a vsr figure that a deck prints is replaced
    derived = {}

    def figures_at(corner, row):
        figures = figures_by_corner[corner]
        if row.figure.startswith("vsr"):
            if corner not in derived:
                derived[corner] = {**figures, **derive(figures, f"{row.name} at {corner}")}
            return derived[corner]
        return figures

    results = []
    for row in selected:
        run = [corner for corner in row.corners if corner in figures_by_corner]
        not_run = tuple(corner for corner in row.corners if corner not in figures_by_corner)
        if not run:
            results.append(RowResult(row, NOT_RUN, not_run=not_run))
            continue
        if row.levels > 1 and not any(_has(figures_at(corner, row), row.figure) for corner in run):
            results.append(RowResult(row, ONE_LEVEL, not_run=not_run))
            continue
        judgements = [_judge(row, corner, figure_value(figures_at(corner, row), row.figure, f"{row.name} at {corner}")) for corner in run]
        worst = min(judgements, key=lambda judgement: judgement.margin)
        status = PASS if all(judgement.passed for judgement in judgements) else FAIL
        results.append(RowResult(row, status, judgements, not_run, worst))

    if all(result.status == NOT_RUN for result in results):
        raise ConstraintError("run", "no corner of the checked rows was run")
    return Verdict(results)


# COMMAND LINE

def _print_figures(figures):
    for name in [f"vsr_{level}" for level in LEVELS] + ["vsr"]:
        if name not in figures:
            continue
        if figures[name] is None:
            print(f"{name}_defined = 0")
        else:
            print(f"{name} = {figures[name]:.6e}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.constraints")
    commands = parser.add_subparsers(dest="command", required=True)
    derive_command = commands.add_parser("derive", help="print vsr_1, vsr_2 and vsr from the currents of one point")
    derive_command.add_argument("log", nargs="?", help="ngspice output of one point; under signoff, $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    if args.log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("constraints: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        args.log = str(Path(folder) / "run.log")

    try:
        figures = read_log(args.log)
        _print_figures(derive(figures, args.log))
    except ConstraintError as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
