import argparse
import math
import shutil
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from best_tail import sticks, trees
from best_tail.bench import Corner, read_corners, read_deck, run_session
from best_tail.constraints import MARGIN_CORNERS, ROW_BY_NAME, ConstraintError, check, rows_at
from best_tail.netlist import DEVICES, MODELS, PORTS, REFERENCE_SEGMENTS
from best_tail.rules import read_rules

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOAD_DECK = BENCHES / "search" / "load_stage.sp"
TAIL_DECK = BENCHES / "search" / "tail_stage.sp"
DC_DECK = BENCHES / "mcml_buf_x1_dc.sp"
TREE_DECKS = {cell: BENCHES / f"{cell}_dc.sp" for cell in trees.TREES}
TRAN_DECK = BENCHES / "mcml_buf_x1_tran.sp"
SEGMENT_DECK = BENCHES / "search" / "segment.sp"
BIAS_SIZING = ROOT / "cells" / "mcml_bias" / "sizing.toml"
LIMITS = ROOT / "signoff" / "mcml.limits.toml"
LOCKED_RANGE = ROOT / "cells" / "mcml_bias" / "locked_range.toml"
CELL = "mcml_buf_x1"

# GRID
W_STEP_UM = 0.065
WIDTHS_UM = tuple(round(0.30 + W_STEP_UM * step, 3) for step in range(27))
LENGTHS_UM = tuple(round(0.26 + 0.065 * step, 3) for step in range(7))
CURRENT_STEPS = tuple(range(37))

# CI sub-grid: three currents around the chosen unit's 11.3 uA, two lengths per device
SMOKE_CURRENT_STEPS = (17, 18, 19)
SMOKE_TAIL_LENGTHS_UM = (0.52, 0.65)
SMOKE_LOAD_LENGTHS_UM = (0.26, 0.52)
SMOKE_PAIR_LENGTHS_UM = (0.26, 0.52)

# CAPS, POINTS PER CORNER
# The trees stage runs each tree once for every point that reaches the transient stage, so the
# transient cap bounds it too
CAPS = {"load": 8000, "tail": 1400, "pair": 20000, "transient": 2000}
DRAWN_CAP = 8
RESIZE_CAP = 3

# W and L in um of a buffer that every row draws unfolded
REFERENCE_SIZES = {"tail": (0.43, 0.26), "load": (1.08, 0.26), "pair": (1.08, 0.26)}
SWING_V = 0.3
VRFP_MARGIN_V = 0.05
TAIL_MATCH = 0.01
CMRR_LOW = ROW_BY_NAME["cmrr"].low
SSR_HIGH = ROW_BY_NAME["ssr"].high
PAIR_ROWS = ("av", "nm", "vsr_1", "vsr")
TREE_ROWS = ("swing_y", "swing_y_n", "swing_y_max", "swing_y_n_max", "av", "nm", "cmrr", "vsr_1", "vsr_2", "vsr")
# The trees are judged at the widest pair of the grid, at its shortest length, and the latch also at
# hold pairs wider than its D pair by these ratios
TREE_PAIR_UM = (WIDTHS_UM[-1], LENGTHS_UM[0])
HOLD_RATIOS = (1.0, 1.25, 1.5, 2.0)
DC_FIGURES = ["swing_y", "swing_y_n", "av", "nm", "cmrr", "i_on_1", "i_off_1", "i_tail_1", "vrfn_bias", "vrfp_bias"]
TRAN_FIGURES = ["delay_ps", "ssr"]

# Near-threshold corners of the plan's corner table; IREF's reference is the 1.2 V corners', read
# from the limits in near_threshold_corners()
NEAR_THRESHOLD_CORNERS = (("tt_nt", "tt", 0.7, 25, "typ"), ("ss_nt", "ss", 0.63, 125, "wcs"))
DELAY_ROWS = {"tt": "delay_tt", "ss": "delay_ss", "tt_nt": "delay_tt_nt", "ss_nt": "delay_ss_nt"}


class SearchError(Exception):
    pass


def unit_current_ua(step):
    return 0.5 * 2 ** (step / 4)


def microns(value):
    return f"{value:.4g}u"


# PLAN AND COUNTS

@dataclass(frozen=True)
class Grid:
    currents: tuple
    tail_widths: tuple
    tail_lengths: tuple
    load_widths: tuple
    load_lengths: tuple
    pair_widths: tuple
    pair_lengths: tuple

    @classmethod
    def full(cls):
        return cls(CURRENT_STEPS, WIDTHS_UM, LENGTHS_UM, WIDTHS_UM, LENGTHS_UM, WIDTHS_UM, LENGTHS_UM)

    @classmethod
    def smoke(cls):
        return cls(SMOKE_CURRENT_STEPS, WIDTHS_UM, SMOKE_TAIL_LENGTHS_UM, WIDTHS_UM, SMOKE_LOAD_LENGTHS_UM, WIDTHS_UM, SMOKE_PAIR_LENGTHS_UM)


def bisection_depth(count):
    # Simulations that find the first passing entry of count, or that none passes
    return math.ceil(math.log2(count + 1))


def plan_counts(grid, drawn, resizes):
    units = len(grid.currents) * len(grid.load_lengths)
    return {
        "load": len(grid.currents) * len(grid.load_widths) * len(grid.load_lengths),
        "tail": len(grid.currents) * len(grid.tail_lengths) * bisection_depth(len(grid.tail_widths)),
        "pair": units * len(grid.pair_lengths) * bisection_depth(len(grid.pair_widths)),
        "trees": units * len(grid.pair_lengths) * (len(trees.TREES) - 1 + len(HOLD_RATIOS)),
        "transient": units * len(grid.pair_lengths),
        "drawn": drawn,
        "resize": resizes,
    }


def check_counts(counts):
    for stage, cap in CAPS.items():
        if counts[stage] > cap:
            raise SearchError(f"the {stage} stage plans {counts[stage]} points a corner, past its cap of {cap}")
    if counts["drawn"] > DRAWN_CAP:
        raise SearchError(f"the layout stage plans {counts['drawn']} drawn points, past its cap of {DRAWN_CAP}")
    if counts["resize"] > RESIZE_CAP:
        raise SearchError(f"the layout stage plans {counts['resize']} re-sizes a point, past its cap of {RESIZE_CAP}")


# CORNERS AND THE VRFP WINDOW

def spec_corners(path=LIMITS):
    return {corner.name: corner for corner in read_corners(path)}


@dataclass(frozen=True)
class SupplyPoint:
    name: str
    dc_corners: tuple
    tran_corners: tuple
    ideal_bias: bool

    @property
    def corners(self):
        return tuple(dict.fromkeys(self.dc_corners + self.tran_corners))


def supply_point(name, smoke=False):
    if name == "1.2":
        known = spec_corners()
        dc = ("tt", "ss") if smoke else MARGIN_CORNERS
        return SupplyPoint("1.2", tuple(known[corner] for corner in dc), tuple(known[corner] for corner in ("tt", "ss")), False)
    if name == "0.7":
        corners = near_threshold_corners()
        return SupplyPoint("0.7", corners, corners, True)
    raise SearchError(f"no supply point {name}; 1.2 and 0.7 are known")


def near_threshold_corners(path=LIMITS):
    vref = spec_corners(path)["tt"].params["vref"]
    return tuple(Corner(name, process, vdd, temp, res, {"vref": vref}) for name, process, vdd, temp, res in NEAR_THRESHOLD_CORNERS)


def read_locked_range(path=LOCKED_RANGE):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise SearchError(f"cannot read the locked VRFP range {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"garbled locked VRFP range {path}: {error}") from None
    ranges = {}
    for corner, entry in table.get("corner", {}).items():
        try:
            low, high = float(entry["low_v"]), float(entry["high_v"])
        except (KeyError, TypeError, ValueError):
            raise SearchError(f"{path}: corner {corner} needs numbers low_v and high_v") from None
        if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
            raise SearchError(f"{path}: corner {corner} has low_v {low} not under high_v {high}")
        ranges[corner] = (low, high)
    return ranges


def vrfp_windows(point, ranges=None):
    """VRFP that a load may need at each corner: the locked range less the margin, or any gate voltage with ideal bias."""
    if point.ideal_bias:
        return {corner.name: (0.0, corner.vdd) for corner in point.dc_corners}
    ranges = read_locked_range() if ranges is None else ranges
    windows = {}
    for corner in point.dc_corners:
        if corner.name not in ranges:
            raise SearchError(f"no locked VRFP range for corner {corner.name}")
        low, high = ranges[corner.name]
        windows[corner.name] = (low + VRFP_MARGIN_V, high - VRFP_MARGIN_V)
    return windows


# PICKS

def narrowest_inside(vrfp_by_width, windows):
    """Narrowest load whose VRFP lies inside the window at every corner; vrfp_by_width maps W to {corner: VRFP or None}."""
    for width in sorted(vrfp_by_width):
        values = vrfp_by_width[width]
        if all(values.get(corner) is not None and low <= values[corner] <= high for corner, (low, high) in windows.items()):
            return width
    return None


def smallest_device(passing):
    """Smallest of (W, L) pairs by area, the shorter on a tie; passing maps L to the least passing W or None."""
    found = [(width * length, length, width) for length, width in passing.items() if width is not None]
    if not found:
        return None
    _, length, width = min(found)
    return width, length


# NETLISTS FOR THE PRE-LAYOUT STAGES

PARAMETRIC_DEFAULTS = {"tail": (1.0, 0.26, 1), "load": (1.0, 0.26, 1), "pair": (1.0, 0.26, 1)}
REPLICA_GAIN = 1000  # ideal amplifier on the replica, which holds its swing within 1 mV


def parametric_netlist(swing_branch=True):
    """mcml_buf_x1 with its sizes as parameters, and an mcml_bias whose OTA is an ideal amplifier.

    At 1.2 V the bias keeps the diode, the replica branch and the cascoded swing branch of
    mcml_bias, so IREF comes from the fixture's string and the swing is IREF x Rsw at every corner.
    At 0.7 V the OTA has no headroom, and the bias is the diode on an ideal iu with a replica held
    to an ideal 0.3 V target, as the paper's search does.
    """
    return parametric_buffer() + (replica_bias() if swing_branch else ideal_bias())


def parametric_buffer():
    lines = ["* Written by best_tail.search for the pre-layout stages", f".SUBCKT {CELL} " + " ".join(PORTS[CELL])]
    for name, kind, size, *nets in DEVICES[CELL]:
        lines.append(f"X{name} {' '.join(nets)} {MODELS[kind]} w={{{size}_w}} l={{{size}_l}} ng={{{size}_ng}} m=1")
    return "\n".join(lines + [".ENDS", ""])


def ideal_bias():
    params = [f"{size}_w={width}u {size}_l={length}u {size}_ng={fingers}" for size, (width, length, fingers) in PARAMETRIC_DEFAULTS.items()]
    lines = ["* Written by best_tail.search: mcml_bias with an ideal IREF and an ideal amplifier", ".param " + " ".join(params) + " iu=10u swing=0.3", ""]
    lines += [
        ".SUBCKT mcml_bias " + " ".join(PORTS["mcml_bias"]),
        "RIREF IREF VSS 1k",
        "IUNIT VDD VRFN {iu}",
        "XMD VRFN VRFN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1",
        "XMRT rtail VRFN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1",
        "XMRP rep VDD rtail VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1",
        "XMRL rep VRFP VDD VDD sg13_lv_pmos w={load_w} l={load_l} ng={load_ng} m=1",
        "VTARGET VDD target {swing}",
    ]
    return "\n".join(lines + _ideal_amplifier("target"))


# SWING RESISTOR

def segment_fit(runner, corner, width_um):
    """Slope in ohm/um and offset in ohm of one rppd segment of the width given, at the corner given.

    R is linear in L for a segment of fixed width, so two lengths give both.
    """
    lengths = (1.0, 3.0)
    points = [{"w_segment": microns(width_um), "l_segment": microns(length)} for length in lengths]
    results = runner.run("segment", SEGMENT_DECK, {corner.name: points}, [corner], [], ["r_segment"])[corner.name]
    low, high = (result["r_segment"] for result in results)
    slope = (high - low) / (lengths[1] - lengths[0])
    return slope, low - slope * lengths[0]


def segment_for(fit, iu_ua, vref):
    """Length of each of the swing resistor's segments for IREF = vref / R at iu_ua, on the 5 nm grid."""
    slope, offset = fit
    needed = vref / (iu_ua * 1e-6) / REFERENCE_SEGMENTS
    length = round((needed - offset) / slope / 0.005) * 0.005
    if length <= 0:
        raise SearchError(f"no segment length gives {needed:.0f} ohm at {iu_ua:.4g} uA")
    return round(length, 3)


def segment_room(root=ROOT):
    """Shortest and longest segment that the resistor row of mcml_bias draws."""
    stick = sticks.parse(Path(root) / "cells" / "mcml_bias" / "mcml_bias.stick")
    geometry = sticks.Geometry(read_rules())
    rows = [row for row in stick.rows.values() if row.kind == "rppd"]
    if len(rows) != 1:
        raise SearchError(f"mcml_bias has {len(rows)} resistor rows, expected one")
    return read_rules()["Rppd_e"], round(rows[0].top - rows[0].bottom - 2 * geometry.head_length, 3)


# Devices of mcml_bias that the pre-layout stages keep: the diode, the replica and the swing branch
REPLICA_DEVICES = ("RF", "MD", "MRT", "MRP", "MRL", "MST1", "MST2", "MSC1", "MSC2", "MCT", "MPD", "MPM", "MCC", "MCB")


def replica_bias(root=ROOT):
    """mcml_bias with its own diode, replica and cascoded swing branch, and an ideal amplifier for its OTA."""
    with open(Path(root) / "cells" / "mcml_bias" / "sizing.toml", "rb") as handle:
        own = tomllib.load(handle)
    try:
        fingers = {name: device.ng for name, device in sticks.load(Path(root), "mcml_bias").devices.items()}
    except sticks.StickError as error:
        raise SearchError(f"cannot read the stick diagram of mcml_bias: {error}") from None
    params = [f"{size}_w={width}u {size}_l={length}u {size}_ng={count}" for size, (width, length, count) in PARAMETRIC_DEFAULTS.items()]
    lines = ["* Written by best_tail.search: mcml_bias with its swing branch and an ideal amplifier", ".param " + " ".join(params) + " iu=10u", ""]
    lines.append(".SUBCKT mcml_bias " + " ".join(PORTS["mcml_bias"]))
    for name, kind, size, *nets in DEVICES["mcml_bias"]:
        if name not in REPLICA_DEVICES and not (name.startswith("R") and name[1:].isdigit()):
            continue
        if kind == "rppd":
            lines.append(f"X{name} {' '.join(nets)} rppd w={{w_segment}} l={{l_segment}} m=1")
        elif size in PARAMETRIC_DEFAULTS:
            lines.append(f"X{name} {' '.join(nets)} {MODELS[kind]} w={{{size}_w}} l={{{size}_l}} ng={{{size}_ng}} m=1")
        else:
            lines.append(f"X{name} {' '.join(nets)} {MODELS[kind]} w={own[size]['w_um']:g}u l={own[size]['l_um']:g}u ng={fingers[name]} m=1")
    lines += _ideal_amplifier("swref")
    return "\n".join(lines)


def _ideal_amplifier(target):
    return [
        # Diodes clamp the amplifier's output near its rails, or the operating point can settle with
        # VRFP hundreds of volts high and the replica load off
        f"EOTA raw VSS rep {target} {REPLICA_GAIN}",
        "ROTA raw VRFP 1k",
        # Dominant pole of the ideal loop, with the rail held steady through a transient
        "CVRFP VRFP VSS 1n",
        "DHIGH VRFP VDD clamp",
        "DLOW VSS VRFP clamp",
        ".model clamp D(is=1e-15)",
        ".ENDS",
        "",
    ]


@dataclass(frozen=True)
class Sizes:
    step: int  # unit current step k
    tail: tuple  # (W, L) in um
    load: tuple
    pair: tuple

    @property
    def current_ua(self):
        return unit_current_ua(self.step)


class Template:
    """Fingers and width in sites of mcml_buf_x1 at given sizes, from its stick diagram."""

    def __init__(self, root=ROOT):
        self.root = Path(root)
        self.geometry = sticks.Geometry(read_rules())
        self.folder = Path(tempfile.mkdtemp(prefix="best_tail_template_"))
        self.cache = {}

    def fit(self, sizes):
        key = (sizes.tail, sizes.load, sizes.pair)
        if key not in self.cache:
            self.cache[key] = self._fit(sizes)
        return self.cache[key]

    def _fit(self, sizes):
        unit = self.folder / "unit.toml"
        sizing = self.folder / "sizing.toml"
        unit.write_text(unit_toml(sizes))
        sizing.write_text(buffer_sizing_toml(sizes))
        stick = sticks.parse(self.root / "cells" / CELL / f"{CELL}.stick")
        try:
            sticks.apply_sizes(stick, unit, sizing)
        except sticks.StickError as error:
            return None, str(error).splitlines()[0]
        _, sites = sticks.column_positions(stick, self.geometry)
        fingers = {device.size: device.ng for device in stick.devices.values()}
        return {"fingers": fingers, "sites": sites}, ""

    def close(self):
        shutil.rmtree(self.folder, ignore_errors=True)


def unit_toml(sizes, bias=None, source=""):
    lines = [f"current_ua = {sizes.current_ua:.6g}" + (f"  # {source}" if source else ""), ""]
    for key, (width, length) in (("tail", sizes.tail), ("load", sizes.load)):
        lines += [f"[{key}]", f"w_um = {width:g}", f"l_um = {length:g}", ""]
    if bias:
        lines += ["[bias]"] + [f"{name} = {value:.4g}" for name, value in bias.items()] + [""]
    return "\n".join(lines).rstrip() + "\n"


def buffer_sizing_toml(sizes, source=""):
    lines = ["drive = 1" + (f"  # {source}" if source else ""), "", "[pair]", f"w_um = {sizes.pair[0]:g}", f"l_um = {sizes.pair[1]:g}"]
    return "\n".join(lines) + "\n"


def size_point(sizes, fit, deck_pair=False, segment=None):
    point = {"iu": f"{sizes.current_ua:.6g}u"}
    if segment is not None:
        point.update(w_segment=microns(segment[0]), l_segment=microns(segment[1]))
    for key, (width, length) in (("tail", sizes.tail), ("load", sizes.load), ("pair", sizes.pair)):
        point[f"{key}_w"] = microns(width)
        point[f"{key}_l"] = microns(length)
        point[f"{key}_ng"] = fit["fingers"][key]
    if deck_pair:
        point.update(w_pair=point["pair_w"], l_pair=point["pair_l"], ng_pair=point["pair_ng"])
    return point


# RUNNING

@dataclass
class StageTime:
    points: int = 0
    seconds: float = 0.0


class Runner:
    """Runs a stage's points as ngspice sessions, one thread each, split over the workers."""

    def __init__(self, folder, workers, log=print):
        self.folder = Path(folder)
        self.workers = max(1, workers)
        self.log = log
        self.times = {}

    def run(self, stage, deck, points_by_corner, corners, includes, figures):
        deck = read_deck(deck)
        jobs = []
        sessions = max(1, self.workers // max(1, len(points_by_corner)))
        for corner in corners:
            points = points_by_corner.get(corner.name, [])
            if not points:
                continue
            size = math.ceil(len(points) / min(sessions, len(points)))
            for start in range(0, len(points), size):
                jobs.append((corner, start, points[start:start + size]))
        results = {corner.name: [None] * len(points_by_corner.get(corner.name, [])) for corner in corners}
        begin = time.monotonic()
        count = sum(len(points) for points in points_by_corner.values())
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [
                (corner, start, pool.submit(run_session, deck, corner, chunk, includes, figures, self.folder / stage / f"{corner.name}_{start}"))
                for corner, start, chunk in jobs
            ]
            for corner, start, future in futures:
                session = future.result()
                results[corner.name][start:start + len(session.figures)] = session.figures
        seconds = time.monotonic() - begin
        entry = self.times.setdefault(stage, StageTime())
        entry.points += count
        # Wall time on the workers, as a CI run on the same number of cores sees it
        entry.seconds += seconds
        self.log(f"{stage}: {count} points on {len(jobs)} sessions in {seconds:.1f} s")
        return results


def bisect_first(keys, count, evaluate):
    """First passing index of an ascending list for every key, by bisection in rounds.

    count is the length of every list, or a length for each key.

    evaluate takes {key: index} and returns {key: (passed, record)}. The answer is the index and
    its record, or None where no index passes. Each round batches every key still open.
    """
    counts = count if isinstance(count, dict) else {key: count for key in keys}
    bounds = {key: (-1, counts[key]) for key in keys}
    records = {}
    while True:
        open_keys = [key for key, (low, high) in bounds.items() if high - low > 1]
        if not open_keys:
            break
        middles = {key: (bounds[key][0] + bounds[key][1]) // 2 for key in open_keys}
        outcome = evaluate(middles)
        for key in open_keys:
            passed, record = outcome[key]
            middle = middles[key]
            records[(key, middle)] = record
            low, high = bounds[key]
            bounds[key] = (low, middle) if passed else (middle, high)
    return {key: ((high, records[(key, high)]) if high < counts[key] else None) for key, (low, high) in bounds.items()}


# STAGES

@dataclass
class Search:
    point: SupplyPoint
    grid: Grid
    runner: Runner
    windows: dict
    template: Template
    rows: list = field(default_factory=list)  # one dict per candidate, for the table
    tails: dict = field(default_factory=dict)  # unit tail of each current that has one
    tail_ratios: dict = field(default_factory=dict)  # its copy's current over the diode's at the typical corner
    segment_fit: tuple = None  # slope and offset of one swing segment at the typical corner

    def log(self, text):
        self.runner.log(text)

    # SWING RESISTOR
    def segment(self, step):
        """W and L of the swing resistor's segments at a unit current, or None where the bias is ideal."""
        if self.point.ideal_bias:
            return None
        with open(BIAS_SIZING, "rb") as handle:
            width = float(tomllib.load(handle)["segment"]["w_um"])
        corner = self.point.tran_corners[0]
        if self.segment_fit is None:
            self.segment_fit = segment_fit(self.runner, corner, width)
        return width, segment_for(self.segment_fit, unit_current_ua(step), float(corner.params["vref"]))

    def point_of(self, sizes, fit, deck_pair=False):
        return size_point(sizes, fit, deck_pair, self.segment(sizes.step))

    def row_of(self, sizes, stage, reason, **figures):
        ratio = self.tail_ratios.get(sizes.step) if sizes.tail[0] is not None else None
        return row_of(sizes, stage, reason, tail_copy_ratio=f"{ratio:.4f}" if ratio is not None else "", **figures)

    # LOAD
    def load_stage(self):
        grid = self.grid
        loads = [(width, length) for length in grid.load_lengths for width in self._drawable("load", grid.load_widths, length)]
        points = [{"w_load": microns(width), "l_load": microns(length), "ng_load": self._fingers("load", width, length)} for width, length in loads]
        figures = [f"vrfp_{step}" for step in grid.currents]
        corners = self.point.dc_corners
        results = self.runner.run("load", LOAD_DECK, {corner.name: points for corner in corners}, corners, [], figures)

        kept = {}
        for step in grid.currents:
            for length in grid.load_lengths:
                by_width = {}
                for index, (width, load_length) in enumerate(loads):
                    if load_length == length:
                        by_width[width] = {corner.name: results[corner.name][index][f"vrfp_{step}"] for corner in corners}
                width = narrowest_inside(by_width, self.windows)
                if width is not None:
                    kept[(step, length)] = (width, by_width[width])
        self.log(f"load: {len(kept)} unit loads inside the VRFP window")
        return kept

    # TAIL
    def tail_stage(self, steps):
        grid = self.grid
        corners = self.point.dc_corners
        match, headroom = tail_corners(corners)
        keys = [(step, length) for step in steps for length in grid.tail_lengths]
        widths = {length: self._drawable("tail", grid.tail_widths, length) for length in grid.tail_lengths}

        def evaluate(middles):
            order = list(middles)
            points = []
            for step, length in order:
                width = widths[length][middles[(step, length)]]
                fingers = self._fingers("tail", width, length)
                points.append({"w_tail": microns(width), "l_tail": microns(length), "ng_tail": fingers, "iu": f"{unit_current_ua(step):.6g}u"})
            results = self.runner.run("tail", TAIL_DECK, {corner.name: points for corner in corners}, corners, [], ["tail_ratio", "tail_headroom", "cmrr"])
            outcome = {}
            for index, key in enumerate(order):
                figures = {corner.name: results[corner.name][index] for corner in corners}
                outcome[key] = (tail_passes(figures, match, headroom), figures)
            return outcome

        # The copy's current and its headroom both rise with W, because a wider tail needs less gate
        # drive than the tail node gives it. So the least W that reaches 1 - TAIL_MATCH in saturation
        # is found by bisection, and that W must also meet CMRR. A copy above the diode's current is
        # kept and its ratio recorded, because the swing reference's own copy is cascoded and the
        # copy error only moves the current, which every figure takes as measured (DR-28).
        found = bisect_first(keys, {key: len(widths[key[1]]) for key in keys}, evaluate)
        tails = {}
        for step in steps:
            passing = {length: tail_width(found[(step, length)], widths[length]) for length in grid.tail_lengths}
            tail = smallest_device(passing)
            if tail is not None:
                tails[step] = tail
                index, figures = found[(step, tail[1])]
                self.tail_ratios[step] = figures[match]["tail_ratio"]
        self.log(f"tail: {len(tails)} of {len(steps)} currents have a tail")
        return tails

    def _drawable(self, size, widths, length):
        drawable = [width for width in widths if self._fit_alone(size, width, length)[0] is not None]
        if len(drawable) < len(widths):
            self.log(f"{size}: {len(widths) - len(drawable)} of {len(widths)} widths at L {length} um do not fit the template")
        return drawable

    def _fit_alone(self, size, width, length):
        return self.template.fit(replace(Sizes(0, **REFERENCE_SIZES), **{size: (width, length)}))

    def _fingers(self, size, width, length):
        # The stages before the pair draw no cell, so a device takes the fingers of its row in the
        # buffer at that W, with the other devices at a size that every row draws
        fit, reason = self._fit_alone(size, width, length)
        if fit is None:
            raise SearchError(f"a {size} of {width} x {length} um does not fit the template: {reason}")
        return fit["fingers"][size]

    # PAIR
    def pair_stage(self, units):
        grid = self.grid
        corners = worst_first(self.point.dc_corners)
        keys = [(unit, length) for unit in units for length in grid.pair_lengths]
        widths = {length: self._drawable("pair", grid.pair_widths, length) for length in grid.pair_lengths}
        includes = self._includes()

        last = {}

        def evaluate(middles):
            outcome, open_keys = {}, []
            for key in middles:
                (sizes, vrfp), length = key
                candidate = replace(sizes, pair=(widths[length][middles[key]], length))
                fit, reason = self.template.fit(candidate)
                if fit is None:
                    outcome[key] = (False, {"sizes": candidate, "vrfp": vrfp, "reasons": [f"does not fit the template: {reason}"]})
                else:
                    outcome[key] = (True, {"sizes": candidate, "vrfp": vrfp, "fit": fit, "dc": {}, "reasons": []})
                    open_keys.append(key)

            # A point stops at the first corner it fails, so the corners most likely to fail run first
            for corner in corners:
                if not open_keys:
                    break
                points = [self.point_of(outcome[key][1]["sizes"], outcome[key][1]["fit"], deck_pair=True) for key in open_keys]
                results = self.runner.run("pair", DC_DECK, {corner.name: points}, [corner], includes, DC_FIGURES)
                rows = rows_at(PAIR_ROWS, (corner.name,))
                still_open = []
                for index, key in enumerate(open_keys):
                    record = outcome[key][1]
                    figures = results[corner.name][index]
                    record["dc"][corner.name] = figures
                    reasons = judge({corner.name: figures}, rows) + window_reasons({corner.name: figures}, {corner.name: self.windows[corner.name]})
                    if reasons:
                        record["reasons"] = reasons
                        outcome[key] = (False, record)
                    else:
                        still_open.append(key)
                open_keys = still_open
            for key in middles:
                last[key] = outcome[key][1]
            return outcome

        found = bisect_first(keys, {key: len(widths[key[1]]) for key in keys}, evaluate)
        survivors = [entry[1] for entry in found.values() if entry]
        for key, entry in found.items():
            if entry is None:
                # The bisection ends on the widest drawable pair when none passes, so its figures are the best reached
                record = last.get(key, {"sizes": replace(key[0][0], pair=(None, key[1])), "reasons": []})
                figures = record.get("dc", {})
                self.rows.append(self.row_of(
                    record["sizes"], "pair", "no pair W on the grid meets Av, NM and VSR at every corner; at the widest: " + "; ".join(record["reasons"][:3]),
                    pre_av_min=least(figures, "av"), pre_nm_min_v=least(figures, "nm"),
                ))
        self.log(f"pair: {len(survivors)} of {len(keys)} units and pair lengths have a pair")
        return survivors

    # TREES
    def tree_stage(self, candidates):
        """Candidates whose unit carries every two-level tree through its DC rows at every DC corner.

        The trees run one at a time and the corners that fail most often first, and a unit stops at
        the first tree and corner it fails, so each dropped unit is judged on that tree alone.
        """
        if not candidates:
            return []
        includes = self._includes() + [self._tree_netlist()]
        for record in candidates:
            record.update(trees={}, tree_reasons=[], trees_passed=0)
        for cell, tree in trees.TREES.items():
            units = [record for record in candidates if not record["tree_reasons"]]
            if not units:
                break
            variants = hold_variants(tree, self._drawable("pair", self.grid.pair_widths, TREE_PAIR_UM[1]))
            levels = [{level: (width, self._fingers("pair", width, TREE_PAIR_UM[1])) for level, width in widths.items()} for _, widths in variants]
            judged = {(id(record), index): ({}, []) for record in units for index in range(len(variants))}
            for corner in worst_first(self.point.dc_corners):
                alive = [(record, index) for record in units for index in range(len(variants)) if not judged[(id(record), index)][1]]
                if not alive:
                    break
                points = []
                for record, index in alive:
                    fit, _ = self.template.fit(record["sizes"])
                    points.append(tree_point(self.point_of(record["sizes"], fit), tree, levels[index]))
                results = self.runner.run(f"tree_{cell}", TREE_DECKS[cell], {corner.name: points}, [corner], includes, trees.raw_figures(tree))
                for (record, index), raw in zip(alive, results[corner.name]):
                    figures, reasons = judged[(id(record), index)]
                    try:
                        figures[corner.name] = trees.derive(tree, raw, f"{cell} at {corner.name}")
                    except trees.TreeError as error:
                        raise SearchError(str(error)) from None
                    reasons += tree_reasons(tree, {corner.name: figures[corner.name]})
            for record in units:
                ratio, figures, reasons = best_variant([(variants[index][0], *judged[(id(record), index)]) for index in range(len(variants))])
                record["trees"][cell] = figures
                if ratio is not None:
                    record["hold_ratio"] = ratio
                record["tree_reasons"] = list(reasons)
                if not reasons:
                    record["trees_passed"] += 1
        kept = []
        for record in candidates:
            record["tree_shortfall"] = sum(tree_shortfall(figures) for figures in record["trees"].values())
            if record["tree_reasons"]:
                self.rows.append(self.row_of(record["sizes"], "trees", "; ".join(record["tree_reasons"]), hold_ratio=record.get("hold_ratio", "")))
            else:
                kept.append(record)
        self.log(f"trees: {len(kept)} of {len(candidates)} units carry every tree")
        return kept

    def _tree_netlist(self):
        path = self.runner.folder / "trees.spice"
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("\n".join(trees.parametric_subcircuit(tree) for tree in trees.TREES.values()))
        return path

    # TRANSIENT
    def transient_stage(self, candidates):
        corners = self.point.tran_corners
        includes = self._includes()
        points = {corner.name: [] for corner in corners}
        for record in candidates:
            fit, _ = self.template.fit(record["sizes"])
            for corner in corners:
                points[corner.name].append(self.point_of(record["sizes"], fit))
        results = self.runner.run("transient", TRAN_DECK, points, corners, includes, TRAN_FIGURES)
        kept = []
        for index, record in enumerate(candidates):
            figures = {corner.name: results[corner.name][index] for corner in corners}
            record["tran"] = figures
            ssr = [figures[name].get("ssr") for name in figures]
            delays = [figures[name].get("delay_ps") for name in figures]
            if any(value is None for value in ssr + delays):
                record["reasons"] = ["an edge never crosses"]
                continue
            if max(ssr) > SSR_HIGH:
                record["reasons"] = [f"SSR {max(ssr):.3g} over {SSR_HIGH:g}"]
                continue
            record["meets_delay"] = meets_required(figures)
            kept.append(record)
        self.log(f"transient: {len(kept)} of {len(candidates)} pass SSR, {sum(record['meets_delay'] for record in kept)} meet t_required")
        return kept

    def _includes(self):
        path = self.runner.folder / "parametric.spice"
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(parametric_netlist(swing_branch=not self.point.ideal_bias))
        return [path]

    # WHOLE UNIT SEARCH
    def run(self):
        loads = self.load_stage()
        steps = sorted({step for step, _ in loads})
        tails = self.tail_stage(steps)
        self.tails = tails
        shortest, longest = segment_room()
        units = []
        for (step, length), (width, vrfp) in sorted(loads.items()):
            sizes = Sizes(step, tails.get(step, (None, None)), (width, length), (None, None))
            if step not in tails:
                self.rows.append(self.row_of(sizes, "tail", "no tail on the grid copies at least 0.99 of the diode in saturation with CMRR >= 20"))
                continue
            segment = self.segment(step)
            if segment is not None and not shortest <= segment[1] <= longest:
                self.rows.append(self.row_of(sizes, "tail", f"the swing resistor would need segments of {segment[1]:g} um, outside the {shortest:g} to {longest:g} um that mcml_bias draws"))
                continue
            units.append((Sizes(step, tails[step], (width, length), (None, None)), VrfpTable(vrfp)))
        survivors = self.pair_stage(units)
        kept = self.tree_stage(survivors)
        if survivors and not kept:
            # The library still needs a unit, so the nearest misses go on and their tree rows stand pending
            kept = nearest_misses(survivors)
            self.log(f"trees: no unit carries every tree; {len(kept)} nearest misses go on")
        return self.transient_stage(kept)


class VrfpTable(dict):
    """VRFP by corner; hashable, so a unit can key a bisection."""

    def __hash__(self):
        return hash(tuple(sorted(self.items())))


# JUDGING

def tree_point(point, tree, sizes):
    """A tree's DC point: a unit's point, whose pair is the replica's, with the tree's pair levels at the widths given.

    sizes maps each level of the tree to its W and fingers, all at the tree's length.
    """
    point = dict(point)
    for level in trees.widest(tree):
        width, fingers = sizes[level]
        point.update({f"w_{level}": microns(width), f"l_{level}": microns(TREE_PAIR_UM[1]), f"ng_{level}": fingers})
    return point


def hold_variants(tree, widths):
    """(hold-to-D width ratio, W of each pair level) to judge a tree at; a tree without a hold pair has one.

    The hold pair stays at the tree's width and the D pair takes the widest grid W at or under that
    width over each ratio, because the CLK margin is set by how strongly the hold pair holds against D.
    """
    levels = trees.widest(tree)
    if "hold" not in levels:
        return [(None, {level: TREE_PAIR_UM[0] for level in levels})]
    variants = []
    for ratio in HOLD_RATIOS:
        width = max(candidate for candidate in widths if candidate <= TREE_PAIR_UM[0] / ratio + 1e-9)
        variants.append((round(TREE_PAIR_UM[0] / width, 3), {level: (width if level == "upper" else TREE_PAIR_UM[0]) for level in levels}))
    return variants


def best_variant(judged):
    """The variant with the fewest failing rows, then the least shortfall, of (ratio, figures, reasons) entries."""
    return min(judged, key=lambda entry: (len(entry[2]), tree_shortfall(entry[1])))


def tree_reasons(tree, figures_by_corner):
    """Reasons a tree fails its DC rows, each naming the cell, the row, the corner and, where it is one input's, the input."""
    reasons = []
    for corner, figures in figures_by_corner.items():
        if figures["logic_errors"]:
            reasons.append(f"{tree.cell} logic: {figures['logic_errors']:g} vectors with the wrong output at {corner}")
    rows = rows_at(TREE_ROWS, tuple(figures_by_corner))
    for reason in judge(figures_by_corner, rows):
        name, _, rest = reason.partition(" ")
        corner = reason.rsplit(" at ", 1)[-1]
        worst = worst_input(tree, figures_by_corner.get(corner, {}), name)
        reasons.append(f"{tree.cell} {name}{f' of {worst}' if worst else ''} {rest}")
    return reasons


def tree_shortfall(figures_by_corner):
    rows = rows_at(TREE_ROWS, tuple(figures_by_corner))
    return shortfall(figures_by_corner, rows) + sum(figures["logic_errors"] for figures in figures_by_corner.values())


def nearest_misses(records):
    """The records that passed the most trees, of those the fewest failing tree rows, then the least summed shortfall."""
    if not records:
        return []
    most = max(record.get("trees_passed", 0) for record in records)
    records = [record for record in records if record.get("trees_passed", 0) == most]
    fewest = min(len(record["tree_reasons"]) for record in records)
    tied = [record for record in records if len(record["tree_reasons"]) == fewest]
    least = min(record["tree_shortfall"] for record in tied)
    return [record for record in tied if record["tree_shortfall"] <= least + 1e-12]


def worst_input(tree, figures, row):
    if row not in ("av", "nm", "cmrr"):
        return ""
    values = {pin: figures.get(f"{row}_{pin.lower()}") for pin in tree.inputs if f"{row}_{pin.lower()}" in figures}
    undefined = [pin for pin, value in values.items() if value is None]
    if undefined:
        return undefined[0]
    return min(values, key=values.get) if values else ""


def shortfall(figures_by_corner, rows):
    """Sum of each failing value's distance past its limit, as a share of the limit; undefined figures count 1."""
    try:
        verdict = check(figures_by_corner, rows)
    except ConstraintError as error:
        raise SearchError(str(error)) from None
    total = 0.0
    for result in verdict.failures:
        for judgement in result.judgements:
            if judgement.passed:
                continue
            limit = result.row.low if result.row.low is not None else result.row.high
            total += 1.0 if judgement.value is None else -judgement.margin / abs(limit)
    return total


def tail_corners(corners):
    """Corner of the copy match (typical) and of the saturation test (least headroom)."""
    names = [corner.name for corner in corners]
    match = next((name for name in ("tt", "tt_nt") if name in names), None)
    headroom = next((name for name in ("ss_cold", "ss", "ss_nt") if name in names), None)
    if match is None or headroom is None:
        raise SearchError(f"the tail stage needs a typical and a slow corner, the run has {', '.join(names)}")
    return match, headroom


def tail_passes(figures, match, headroom):
    """A tail whose copy carries at least 1 - TAIL_MATCH of the diode's current and stays in saturation."""
    return figures[match]["tail_ratio"] >= 1 - TAIL_MATCH and figures[headroom]["tail_headroom"] >= 0


def tail_width(found, widths):
    """W of the least tail that reaches the diode's current, if it also meets CMRR at every corner."""
    if found is None:
        return None
    index, figures = found
    if any(values["cmrr"] < CMRR_LOW for values in figures.values()):
        return None
    return widths[index]


def centred_vref(vref, least, greatest, row=ROW_BY_NAME["swing_y"]):
    """The vref that puts the least swing of any cell and the greatest swing of the buffer equally far inside the window.

    A cell swings IREF x Rsw = vref x Rsw / Rref less what its own branch loses, so every swing is
    taken to scale with vref.
    """
    if not (0 < least <= greatest):
        raise SearchError(f"swings of {least} and {greatest} V give no replica target")
    return vref * (row.low + row.high) / (least + greatest)


def swing_extremes(tree_figures, buffer_figures):
    """(least swing, cell, corner) of any tree output and (greatest swing, corner) of the buffer, at their DC corners."""
    least = min(
        (min(figures[name] for name in ("swing_y", "swing_y_n")), cell, corner)
        for cell, by_corner in tree_figures.items() for corner, figures in by_corner.items()
    )
    greatest = max((max(figures[name] for name in ("swing_y", "swing_y_n")), corner) for corner, figures in buffer_figures.items())
    return least, greatest


def meets_required(figures_by_corner):
    """Every corner's delay at or under its t_required; a corner without a delay does not meet it."""
    delays = [figures.get("delay_ps") for figures in figures_by_corner.values()]
    return bool(delays) and None not in delays and all(
        figures["delay_ps"] <= ROW_BY_NAME[DELAY_ROWS[corner]].high for corner, figures in figures_by_corner.items()
    )


def judge(figures_by_corner, rows):
    """Reasons a point fails the given rows; empty when it passes."""
    try:
        verdict = check(figures_by_corner, rows)
    except ConstraintError as error:
        raise SearchError(str(error)) from None
    reasons = []
    for result in verdict.failures:
        reasons += [f"{result.row.name} {judgement.reason} at {judgement.corner}" for judgement in result.judgements if not judgement.passed]
    return reasons


# Gain falls fastest at the hot 1.08 V corners, and the margins at ff_hot
FAILING_FIRST = ("sf", "ss", "fs", "ff_hot", "ss_nt", "ss_cold", "sf_cold", "fs_cold", "tt", "tt_nt", "ff")


def worst_first(corners):
    rank = {name: index for index, name in enumerate(FAILING_FIRST)}
    return sorted(corners, key=lambda corner: rank.get(corner.name, len(rank)))


def window_reasons(figures_by_corner, windows):
    reasons = []
    for corner, (low, high) in windows.items():
        value = figures_by_corner[corner]["vrfp_bias"]
        if not low <= value <= high:
            reasons.append(f"VRFP {value:.3f} V outside {low:.3f} to {high:.3f} V at {corner}")
    return reasons


def least(figures_by_corner, name):
    values = [figures[name] for figures in figures_by_corner.values() if figures.get(name) is not None]
    return f"{min(values):.4g}" if values else ""


def row_of(sizes, stage, reason, **figures):
    row = {
        "current_ua": round(sizes.current_ua, 4),
        "tail_w_um": sizes.tail[0], "tail_l_um": sizes.tail[1],
        "load_w_um": sizes.load[0], "load_l_um": sizes.load[1],
        "pair_w_um": sizes.pair[0], "pair_l_um": sizes.pair[1],
        "stage": stage, "reason": reason,
    }
    row.update(figures)
    return row


# LOCKED RANGE FROM A SIGN-OFF RUN

def locked_range_text(values_csv, run):
    import csv

    lows, highs = {}, {}
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            target = {"bias_vrfp_locked_low": lows, "bias_vrfp_locked_high": highs}.get(entry.get("row"))
            if target is None:
                continue
            try:
                target[entry["where"]] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise SearchError(f"{values_csv}: garbled value in row {entry}") from None
    corners = sorted(set(lows) | set(highs))
    missing = [corner for corner in corners if corner not in lows or corner not in highs]
    if not corners or missing:
        raise SearchError(f"{values_csv}: no locked range at {', '.join(missing) or 'any corner'}")
    lines = [
        "# Written by python -m best_tail.search locked-range from the bias rows of a sign-off run; do not edit",
        f"# run: {run}",
        "",
    ]
    for corner in corners:
        lines += [f"[corner.{corner}]", f"low_v = {lows[corner]:.4f}", f"high_v = {highs[corner]:.4f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.search")
    commands = parser.add_subparsers(dest="command", required=True)
    locked = commands.add_parser("locked-range", help="write the locked VRFP range of mcml_bias from the spec values of a sign-off run")
    locked.add_argument("values", type=Path, help="spec/values.csv of the run, under build/signoff/NAME")
    locked.add_argument("--run", required=True, help="the run that made the values, for the file's header")
    locked.add_argument("--out", type=Path, default=LOCKED_RANGE)
    args = parser.parse_args(argv)
    try:
        text = locked_range_text(args.values, args.run)
    except (OSError, SearchError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
