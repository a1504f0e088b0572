import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

PDK = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTORS = ("typ", "bcs", "wcs")
SESSION_DECK = "session.sp"
SESSION_LOG = "session.log"
CONSOLE = "ngspice.out"
CONTEXT_LINES = 2  # lines after an error line that carry its reason

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
SPICE_VALUE = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|[tgkmunpfa])?$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
START = re.compile(r"^best_tail point (\d+) start$")
END = re.compile(r"^best_tail point (\d+) end$")
SESSION_END = "best_tail session end"

# Error lines of ngspice, in the shapes it prints them
ERROR_LINE = re.compile(
    r"^\**\s*error\b(?!\s*=)|simulation interrupted due to error|simulation\(s\) aborted"
    r"|^too (?:few|many) parameters for subcircuit|^doanalyses:",
    re.IGNORECASE,
)
ERROR_KINDS = (
    ("missing model", re.compile(r"could not find a valid modelname|unknown model|unable to find definition of model", re.I)),
    ("missing subcircuit", re.compile(r"unknown subckt", re.I)),
    ("missing include or library", re.compile(r"could not find include file|could not find library file|section definition .* not found", re.I)),
)

CORNER_LIB = re.compile(r"^\.lib\s+\S*corner(?:MOSlv|RES)\.lib\b", re.IGNORECASE)
OWN_TEMPERATURE = re.compile(r"^(?:\.temp\b|\.?options?\b.*\btemp\s*=)", re.IGNORECASE)
PARAM_NAMES = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=")
INCLUDE = re.compile(r"^(\.(?:include|inc|lib))(\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)


class DeckError(Exception):
    def __init__(self, path, line, reason):
        self.path, self.line, self.reason = path, line, reason
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {reason}")


class BenchError(Exception):
    def __init__(self, corner, point, reason, line="", number=0, log=None):
        self.corner, self.point, self.reason = corner, point, reason
        self.line, self.number, self.log = line, number, log
        where = f"point {point}" if point is not None else "before the first point"
        message = f"{corner}, {where}: {reason}"
        if line:
            source = f"{log.name}:{number}" if log and number else "output"
            message += f" ({source}: '{line}')"
        super().__init__(message)


# CORNERS AND DECKS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if not NAME.match(self.name):
            raise ValueError(f"corner name '{self.name}' is not a plain name")
        if self.process not in PROCESSES:
            raise ValueError(f"corner {self.name}: process '{self.process}' is not one of {', '.join(PROCESSES)}")
        if self.res not in RESISTORS:
            raise ValueError(f"corner {self.name}: res '{self.res}' is not one of {', '.join(RESISTORS)}")
        _spice_value(self.vdd, f"corner {self.name}: vdd")
        _spice_value(self.temp, f"corner {self.name}: temp")
        for key, value in self.params.items():
            if not NAME.match(key) or key == "vdd":
                raise ValueError(f"corner {self.name}: '{key}' cannot be a corner param")
            _spice_value(value, f"corner {self.name}: param {key}")

    @classmethod
    def from_table(cls, table):
        # lib names the corner's Liberty files for signoff, which no bench reads
        known = {"name", "process", "vdd", "temp", "res", "params", "lib"}
        unknown = sorted(set(table) - known)
        if unknown:
            raise ValueError(f"corner {table.get('name', '?')}: unknown keys {', '.join(unknown)}")
        return cls(table["name"], table["process"], table["vdd"], table["temp"], table.get("res", "typ"), dict(table.get("params", {})))

    def header(self):
        lines = [
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerRES.lib res_{self.res}",
            f".temp {_spice_value(self.temp, 'temp')}",
            f".param vdd={_spice_value(self.vdd, 'vdd')}",
        ]
        lines += [f".param {key}={_spice_value(value, key)}" for key, value in self.params.items()]
        return lines


def read_corners(path):
    """The [[corner]] tables of a limits file, in their order."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: garbled: {error}") from None
    try:
        corners = [Corner.from_table(entry) for entry in table.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: garbled corner: {error}") from None
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return corners


@dataclass
class Deck:
    path: Path
    title: str
    netlist: list
    control: list
    params: dict  # name set by a .param statement, and its line


def _spice_value(value, what):
    if isinstance(value, bool):
        raise ValueError(f"{what}: {value!r} is not a number")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ValueError(f"{what}: {value!r} is not a finite number")
        return f"{value:.12g}"
    if isinstance(value, str) and SPICE_VALUE.match(value):
        return value
    raise ValueError(f"{what}: {value!r} is not a SPICE number")


def read_deck(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeckError(path, 0, f"cannot read: {error.strerror}") from None
    if not lines or not lines[0].strip():
        raise DeckError(path, 1, "the first line must be the title")

    netlist, control, statements = [], [], []
    state = "netlist"
    for number, raw in enumerate(lines[1:], 2):
        text = raw.strip()
        word = text.split()[0].lower() if text else ""
        if state == "control":
            if word == ".endc":
                state = "after"
            elif word == ".control":
                raise DeckError(path, number, ".control inside the control block")
            else:
                control.append(raw)
                if OWN_TEMPERATURE.match(text):
                    raise DeckError(path, number, "the deck sets its own temperature, which the corner sets")
            continue
        if word == ".end":
            state = "end"
            break
        if word == ".control":
            if state == "after":
                raise DeckError(path, number, "second .control block")
            state = "control"
            continue
        if word == ".endc":
            raise DeckError(path, number, ".endc without .control")

        if text.startswith("+") and statements:
            statements[-1][1] += " " + text[1:]
        elif text and not text.startswith("*"):
            statements.append([number, text])
        if CORNER_LIB.match(text):
            raise DeckError(path, number, "the deck names its own model corner, which the corner sets")
        if OWN_TEMPERATURE.match(text):
            raise DeckError(path, number, "the deck sets its own temperature, which the corner sets")
        netlist.append(_resolve_include(path, raw))

    if state == "netlist":
        raise DeckError(path, 0, "no .control block")
    if state == "control":
        raise DeckError(path, 0, "no .endc after .control")
    if state != "end":
        raise DeckError(path, 0, "no .end line")
    if not control:
        raise DeckError(path, 0, "the control block is empty")

    params = {}
    for number, text in statements:
        if text.lower().startswith(".param "):
            for name in PARAM_NAMES.findall(text[len(".param"):]):
                params.setdefault(name.lower(), number)
    return Deck(path, lines[0], netlist, control, params)


def _resolve_include(deck, raw):
    # A file beside the deck is named by its absolute path, because the session runs in its
    # own folder; any other name is left for the sourcepath of the kit's .spiceinit.
    match = INCLUDE.match(raw.strip())
    if not match:
        return raw
    keyword, space, name, rest = match.groups()
    bare = name.strip("\"'")
    beside = deck.parent / bare
    if Path(bare).is_absolute() or not beside.is_file():
        return raw
    return f'{keyword}{space}"{beside.resolve()}"{rest}'


# SESSION DECK

def session_text(deck, corner, points, includes, point_lines=None):
    """One ngspice session of the deck at every point. By default a point sets its .params and resets the
    circuit; point_lines(index, point) may give the control lines of a point instead, which alter the
    circuit in place and spare the reset's parsing."""
    for name in corner.params:
        if name.lower() in deck.params:
            raise DeckError(deck.path, deck.params[name.lower()], f".param {name} is set by corner {corner.name}")
    if "vdd" in deck.params:
        raise DeckError(deck.path, deck.params["vdd"], f".param vdd is set by corner {corner.name}")

    lines = [deck.title, "", "* CORNER " + corner.name] + corner.header()
    lines += ["", "* NETLISTS"] + [f'.include "{Path(path).resolve()}"' for path in includes]
    lines += ["", "* BENCH"] + _trimmed(deck.netlist)
    lines += ["", ".control", "set num_threads=1"]
    for index, point in enumerate(points):
        lines.append(f"echo best_tail point {index} start")
        # Drop the last point's plots, so a long session does not grow and none of their vectors
        # can stand in for one that this point fails to make
        lines.append("destroy all")
        if point_lines is None:
            lines += [f"alterparam {name}={_spice_value(value, f'point {index}: {name}')}" for name, value in point.items()]
            lines.append("reset")
        else:
            lines += point_lines(index, point)
        lines += deck.control
        lines.append(f"echo best_tail point {index} end")
    lines += [f"echo {SESSION_END}", ".endc", ".end", ""]
    return "\n".join(lines)


def _trimmed(lines):
    while lines and not lines[0].strip():
        lines = lines[1:]
    while lines and not lines[-1].strip():
        lines = lines[:-1]
    return lines


def _check_points(points):
    if not points:
        raise ValueError("a session needs at least one point")
    names = list(points[0])
    for index, point in enumerate(points):
        # A name one point alters and the next leaves out would keep the old value, so every point sets the same names
        if sorted(point) != sorted(names):
            raise ValueError(f"point {index} sets {sorted(point)}, point 0 sets {sorted(names)}")
        for name in point:
            if not NAME.match(name):
                raise ValueError(f"point {index}: '{name}' is not a plain .param name")


def _check_figures(figures):
    if not figures:
        raise ValueError("no figures are expected")
    for name in figures:
        if not NAME.match(name):
            raise ValueError(f"figure '{name}' is not a plain name")


# OUTPUT READING

def read_figure(line, names):
    match = FIGURE_LINE.match(line.strip())
    if not match:
        return None
    name, text = match.group(1), match.group(2).strip()
    flag = name.endswith("_defined") and name[: -len("_defined")] in names
    if name not in names and not flag:
        return None
    if not NUMBER.match(text):
        raise ValueError(f"{name} is not followed by a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{name} is out of range")
    if flag and value not in (0.0, 1.0):
        raise ValueError(f"{name} is neither 0 nor 1")
    return name, value


def _error_kind(context):
    for kind, pattern in ERROR_KINDS:
        if pattern.search(context):
            return kind
    return "ngspice error"


def scan_errors(text, corner, log=None):
    lines = text.splitlines()
    point = None
    for index, raw in enumerate(lines):
        line = raw.strip()
        started = START.match(line)
        if started:
            point = int(started.group(1))
        if not ERROR_LINE.search(line):
            continue
        # The reason follows on indented lines, or on the next lines when the error line ends in a colon
        following = []
        for extra in lines[index + 1 : index + 1 + CONTEXT_LINES]:
            if not extra.strip() or ERROR_LINE.search(extra.strip()) or START.match(extra.strip()) or END.match(extra.strip()):
                break
            if not extra[0].isspace() and not line.endswith(":"):
                break
            following.append(extra.strip())
        context = " ".join([line] + following)
        raise BenchError(corner, point, _error_kind(context), context, index + 1, log)


def read_session(text, corner, count, figures, log=None):
    scan_errors(text, corner, log)
    lines = text.splitlines()
    results, point, found, ended = [], None, {}, False
    last_number, last_line = 0, ""
    for index, raw in enumerate(lines):
        line = raw.strip()
        if line:
            last_number, last_line = index + 1, line
        started, finished = START.match(line), END.match(line)
        if started:
            number = int(started.group(1))
            if point is not None or number != len(results):
                raise BenchError(corner, point, f"point {number} starts out of turn", line, index + 1, log)
            point, found = number, {}
        elif finished:
            if point is None or int(finished.group(1)) != point:
                raise BenchError(corner, point, "end marker out of turn", line, index + 1, log)
            results.append(_point_figures(found, figures, corner, point, line, index + 1, log))
            point = None
        elif line == SESSION_END:
            if point is not None:
                raise BenchError(corner, point, "truncated output, the point has no end marker", line, index + 1, log)
            ended = True
        elif point is not None:
            try:
                figure = read_figure(line, figures)
            except ValueError as error:
                raise BenchError(corner, point, f"garbled figure line, {error}", line, index + 1, log) from None
            if figure:
                name, value = figure
                if name in found:
                    raise BenchError(corner, point, f"{name} is printed twice", line, index + 1, log)
                found[name] = value

    if point is not None:
        raise BenchError(corner, point, "truncated output, the point has no end marker", last_line, last_number, log)
    if not ended or len(results) != count:
        last = len(results) - 1 if results else None
        raise BenchError(corner, last, f"truncated output, {len(results)} of {count} points and no session end marker", last_line, last_number, log)
    return results


def _point_figures(found, figures, corner, point, line, number, log):
    result = {}
    for name in figures:
        flag = found.get(f"{name}_defined")
        if name in found:
            if flag == 0:
                raise BenchError(corner, point, f"{name} is printed although {name}_defined = 0", line, number, log)
            result[name] = found[name]
        elif flag == 0:
            result[name] = None
        else:
            raise BenchError(corner, point, f"no {name} and no {name}_defined = 0 before the end marker", line, number, log)
        if flag is not None:
            result[f"{name}_defined"] = flag
    return result


# RUNNING

@dataclass
class Session:
    corner: Corner
    figures: list  # one dict per point, None for an undefined figure
    seconds_per_point: float
    folder: Path


def run_session(deck, corner, points, includes, figures, folder, point_lines=None):
    if not isinstance(deck, Deck):
        deck = read_deck(deck)
    _check_points(points)
    _check_figures(figures)
    for path in includes:
        if not Path(path).is_file():
            raise DeckError(Path(path), 0, "netlist to include does not exist")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError(corner.name, None, "PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(corner.name, None, f"no .spiceinit in the kit ($PDK_ROOT/{PDK}/libs.tech/ngspice)")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / SESSION_DECK).write_text(session_text(deck, corner, points, includes, point_lines))

    log = folder / SESSION_LOG
    log.unlink(missing_ok=True)
    environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    begin = time.monotonic()

    # ngspice buffers stdout but not stderr, so a pipe would part error lines from their point;
    # with -o both go into one log in the order they were written.
    try:
        run = subprocess.run(
            ["ngspice", "-b", "-o", SESSION_LOG, SESSION_DECK],
            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        raise BenchError(corner.name, None, "ngspice is not on the PATH") from None
    seconds = time.monotonic() - begin
    (folder / CONSOLE).write_text(run.stdout)

    if not log.is_file():
        console = [line.strip() for line in run.stdout.splitlines() if line.strip()]
        raise BenchError(corner.name, None, f"ngspice exited with {run.returncode} and wrote no log", console[-1] if console else "")
    text = log.read_text(errors="replace")
    if run.returncode != 0:
        # Error lines name the cause better than the exit code, so they are read first
        scan_errors(text, corner.name, log)
        point, number, line = _last_point(text)
        raise BenchError(corner.name, point, f"ngspice exited with {run.returncode}", line, number, log)
    results = read_session(text, corner.name, len(points), figures, log)
    return Session(corner, results, seconds / len(points), folder)


def _last_point(text):
    point, number, line = None, 0, ""
    for index, raw in enumerate(text.splitlines()):
        stripped = raw.strip()
        started = START.match(stripped)
        if started:
            point = int(started.group(1))
        if stripped:
            number, line = index + 1, stripped
    return point, number, line


def run_corners(deck, corners, points, includes, figures, folder, workers=1):
    if workers < 1:
        raise ValueError("workers must be at least 1")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"corner names repeat: {names}")
    if not isinstance(deck, Deck):
        deck = read_deck(deck)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {
            corner.name: pool.submit(run_session, deck, corner, points, includes, figures, folder / corner.name)
            for corner in corners
        }
    return {name: future.result() for name, future in futures.items()}
