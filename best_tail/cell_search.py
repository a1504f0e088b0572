import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from best_tail import netlist, pareto, sticks, trees
from best_tail.bench import BenchError, DeckError
from best_tail.constraints import MARGIN_CORNERS, ROW_BY_NAME, rows_at
from best_tail.loop import COPIED, SITE_UM, HEIGHT_UM, choose
from best_tail.rules import read_rules
from best_tail.search import (
    DELAY_ROWS, LENGTHS_UM, ROOT, TREE_DECKS, TREE_ROWS, WIDTHS_UM, Runner, SearchError, Sizes, bisect_first, bisection_depth,
    microns, parametric_netlist, shortfall, spec_corners, tree_reasons, worst_first,
)

BIAS = "mcml_bias"
TRAN_CORNERS = ("tt", "ss")
MOVES = ("upper W", "lower W")
OBJECTIVES = ("delay_ps", "power_uw", "area_um2")
SSR_LIMIT = ROW_BY_NAME["ssr"].high
# Points a corner of the DC stage: a bisection of the upper W, then of the lower W, at every pair of lengths
DC_CAP = 20000
TRAN_CAP = 2000
DRAWN_CAP, RESIZE_CAP = 8, 3


class CellSearchError(Exception):
    pass


@dataclass(frozen=True)
class Pairs:
    upper: tuple  # (W, L) in um
    lower: tuple


def sizing_text(pairs, source=""):
    lines = ["drive = 1" + (f"  # {source}" if source else ""), ""]
    for key, (width, length) in (("pair", pairs.upper), ("lower", pairs.lower)):
        lines += [f"[{key}]", f"w_um = {width:g}", f"l_um = {length:g}", ""]
    return "\n".join(lines).rstrip() + "\n"


# UNIT

def read_unit(root=ROOT):
    """The library's unit, with the buffer's pair that the replica of mcml_bias copies."""
    def read(path):
        try:
            with open(path, "rb") as handle:
                return tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CellSearchError(f"cannot read {path}: {error}") from None

    unit = read(Path(root) / "cells" / "unit.toml")
    bias = read(Path(root) / "cells" / BIAS / "sizing.toml")
    current = float(unit["current_ua"])
    steps = [step for step in range(37) if abs(0.5 * 2 ** (step / 4) - current) < 1e-3 * current]
    if not steps:
        raise CellSearchError(f"the unit current {current} uA is no point of the grid")
    take = lambda table: (float(table["w_um"]), float(table["l_um"]))
    return Sizes(steps[0], take(unit["tail"]), take(unit["load"]), take(bias["pair"]))


# TEMPLATE

class CellTemplate:
    """Fingers and width in sites of a cell at given pair sizes, from its stick diagram and the unit."""

    def __init__(self, cell, root=ROOT):
        self.cell = cell
        self.root = Path(root)
        self.geometry = sticks.Geometry(read_rules())
        self.folder = Path(tempfile.mkdtemp(prefix="best_tail_cell_template_"))
        self.cache = {}

    def fit(self, pairs):
        if pairs not in self.cache:
            sizing = self.folder / "sizing.toml"
            sizing.write_text(sizing_text(pairs))
            stick = sticks.parse(self.root / "cells" / self.cell / f"{self.cell}.stick")
            try:
                sticks.apply_sizes(stick, self.root / "cells" / "unit.toml", sizing)
            except sticks.StickError as error:
                self.cache[pairs] = (None, str(error).splitlines()[0])
            else:
                _, sites = sticks.column_positions(stick, self.geometry)
                fingers = {device.size: device.ng for device in stick.devices.values()}
                self.cache[pairs] = ({"fingers": fingers, "sites": sites}, "")
        return self.cache[pairs]

    def close(self):
        shutil.rmtree(self.folder, ignore_errors=True)


def cell_point(unit, replica_fingers, unit_fingers, pairs, fingers):
    """A DC or transient point of the parametric netlists: the unit, the replica's pair and the cell's pairs."""
    point = {"iu": f"{unit.current_ua:.6g}u"}
    for key, (width, length) in (("tail", unit.tail), ("load", unit.load), ("pair", unit.pair)):
        point[f"{key}_w"], point[f"{key}_l"] = microns(width), microns(length)
    point.update(tail_ng=unit_fingers["tail"], load_ng=unit_fingers["load"], pair_ng=replica_fingers)
    for level, (width, length), key in (("upper", pairs.upper, "pair"), ("lower", pairs.lower, "lower")):
        point.update({f"w_{level}": microns(width), f"l_{level}": microns(length), f"ng_{level}": fingers[key]})
    return point


# COUNTS

def plan_counts(widths=WIDTHS_UM, lengths=LENGTHS_UM, drawn=DRAWN_CAP, resizes=RESIZE_CAP):
    depth = bisection_depth(len(widths))
    combinations = len(lengths) ** 2
    return {"dc": combinations * 2 * depth, "transient": combinations, "drawn": drawn, "resize": resizes}


def check_counts(counts):
    for stage, cap in (("dc", DC_CAP), ("transient", TRAN_CAP), ("drawn", DRAWN_CAP), ("resize", RESIZE_CAP)):
        if counts[stage] > cap:
            raise CellSearchError(f"the {stage} stage plans {counts[stage]} points, past its cap of {cap}")


# SEARCH

class CellSearch:
    def __init__(self, cell, runner, template, unit, dc_corners, tran_corners, widths=WIDTHS_UM, lengths=LENGTHS_UM, buffer_template=None):
        self.cell = cell
        self.tree = trees.TREES[cell]
        self.runner = runner
        self.template = template
        self.unit = unit
        self.dc_corners = worst_first(dc_corners)
        self.tran_corners = tran_corners
        self.widths = widths
        self.lengths = lengths
        self.rows = []
        fit, reason = buffer_template.fit(unit) if buffer_template else (None, "")
        if buffer_template and fit is None:
            raise CellSearchError(f"the unit does not fit the buffer's template: {reason}")
        self.replica_fingers = fit["fingers"]["pair"] if fit else 2
        self.unit_fingers = {"tail": fit["fingers"]["tail"], "load": fit["fingers"]["load"]} if fit else {"tail": 1, "load": 2}

    def _includes(self):
        path = self.runner.folder / "cell_netlists.spice"
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(parametric_netlist() + trees.parametric_subcircuit(self.tree))
        return [path]

    def _point(self, pairs):
        fit, reason = self.template.fit(pairs)
        if fit is None:
            return None, reason
        return cell_point(self.unit, self.replica_fingers, self.unit_fingers, pairs, fit["fingers"]), ""

    def judge_dc(self, candidates, stop_early=True):
        """Runs the DC bench on every candidate, corner by corner, and returns each one's figures and reasons."""
        records = [{"pairs": pairs, "dc": {}, "reasons": []} for pairs in candidates]
        open_records = []
        for record in records:
            point, reason = self._point(record["pairs"])
            if point is None:
                record["reasons"] = [f"does not fit the template: {reason}"]
            else:
                record["point"] = point
                open_records.append(record)
        for corner in self.dc_corners:
            if not open_records:
                break
            results = self.runner.run("cell_dc", TREE_DECKS[self.cell], {corner.name: [record["point"] for record in open_records]}, [corner], self._includes(), trees.raw_figures(self.tree))
            still = []
            for record, raw in zip(open_records, results[corner.name]):
                try:
                    figures = trees.derive(self.tree, raw, f"{self.cell} at {corner.name}")
                except trees.TreeError as error:
                    raise CellSearchError(str(error)) from None
                record["dc"][corner.name] = figures
                found = tree_reasons(self.tree, {corner.name: figures})
                record["reasons"] += found
                if not found or not stop_early:
                    still.append(record)
            open_records = still
        return records

    def dc_stage(self):
        """The least upper W, then the least lower W, that meet every DC row at each pair of lengths."""
        keys = [(upper, lower) for upper in self.lengths for lower in self.lengths]
        widest = self.widths[-1]
        last = {}

        def evaluate_with(build):
            def evaluate(middles):
                order = list(middles)
                candidates = [build(key, middles[key]) for key in order]
                records = self.judge_dc(candidates)
                outcome = {}
                for key, record in zip(order, records):
                    last[key] = record
                    outcome[key] = (not record["reasons"], record)
                return outcome
            return evaluate

        upper_found = bisect_first(keys, len(self.widths), evaluate_with(lambda key, index: Pairs((self.widths[index], key[0]), (widest, key[1]))))
        passing = [key for key in keys if upper_found[key] is not None]
        lower_found = bisect_first(passing, len(self.widths), evaluate_with(
            lambda key, index: Pairs(upper_found[key][1]["pairs"].upper, (self.widths[index], key[1])))) if passing else {}

        survivors, misses = [], []
        for key in keys:
            if key in lower_found and lower_found[key] is not None:
                survivors.append(lower_found[key][1])
            else:
                record = upper_found[key][1] if upper_found[key] is not None else None
                misses.append(record["pairs"] if record else Pairs((widest, key[0]), (widest, key[1])))
        self.log(f"dc: {len(survivors)} of {len(keys)} pairs of lengths have pairs that meet every DC row")
        if survivors:
            return survivors, False
        # No pair meets every row, so the widest pairs at each pair of lengths are judged at every corner
        # and the nearest misses go on
        records = self.judge_dc(misses, stop_early=False)
        for record in records:
            record["shortfall"] = shortfall(record["dc"], rows_at(TREE_ROWS, tuple(record["dc"]))) if record["dc"] else float("inf")
            self.rows.append(table_row(self.cell, record, "dc"))
        fewest = min(len(record["reasons"]) for record in records)
        tied = [record for record in records if len(record["reasons"]) == fewest]
        least = min(record["shortfall"] for record in tied)
        nearest = [record for record in tied if record["shortfall"] <= least + 1e-12]
        self.log(f"dc: no pair meets every DC row; {len(nearest)} nearest misses go on")
        return nearest, True

    def transient_stage(self, records):
        points = {corner.name: [record["point"] for record in records] for corner in self.tran_corners}
        results = self.runner.run("cell_tran", ROOT / "benches" / f"{self.cell}_tran.sp", points, self.tran_corners, self._includes(), trees.tran_figures(self.tree))
        kept = []
        for index, record in enumerate(records):
            record["tran"] = {name: trees.derive_tran(self.tree, results[name][index], f"{self.cell} at {name}") for name in points}
            if any(figures["delay_ps"] is None for figures in record["tran"].values()):
                record["reasons"] = record["reasons"] + ["an edge never crosses"]
                self.rows.append(table_row(self.cell, record, "transient"))
                continue
            worst_ssr = max(figures["ssr"] for figures in record["tran"].values())
            if worst_ssr > SSR_LIMIT:
                record["reasons"] = record["reasons"] + [f"SSR {worst_ssr:.3g} over {SSR_LIMIT:g}"]
                self.rows.append(table_row(self.cell, record, "transient"))
                continue
            record["delay_ps"] = record["tran"]["tt"]["delay_ps"]
            record["meets_delay"] = all(figures["delay_ps"] <= ROW_BY_NAME[DELAY_ROWS[name]].high for name, figures in record["tran"].items())
            kept.append(record)
        self.log(f"transient: {len(kept)} of {len(records)} pass SSR, {sum(record['meets_delay'] for record in kept)} meet t_required")
        return kept

    def log(self, text):
        self.runner.log(text)


# LAYOUT

class CellLayout:
    def __init__(self, cell, runner, folder, dc_corners, tran_corners):
        self.cell = cell
        self.tree = trees.TREES[cell]
        self.runner = runner
        self.folder = Path(folder).resolve()
        self.dc_corners = dc_corners
        self.tran_corners = tran_corners
        self.count = 0
        with open(ROOT / "cells" / BIAS / "sizing.toml", "rb") as handle:
            segment = tomllib.load(handle)["segment"]
        self.segment = {"w_segment": microns(float(segment["w_um"])), "l_segment": microns(float(segment["l_um"]))}

    def evaluate(self, pairs):
        """Draws, extracts and simulates one point with the real mcml_bias; returns its record."""
        record = {"pairs": pairs, "reasons": []}
        self.count += 1
        root = self.folder / f"point_{self.count}"
        if root.exists():
            shutil.rmtree(root)
        for name in COPIED:
            shutil.copytree(ROOT / name, root / name)
        (root / "cells" / self.cell).mkdir(parents=True, exist_ok=True)
        (root / "cells" / self.cell / "sizing.toml").write_text(sizing_text(pairs))
        cells = [self.cell, BIAS]
        try:
            for cell in cells:
                _, sites = sticks.build(root, cell, root / "build" / "gds")
                if cell == self.cell:
                    record["sites"] = sites
        except sticks.StickError as error:
            record["reasons"] = [f"{cell} cannot be drawn: {str(error).splitlines()[0]}"]
            return record
        record["area_um2"] = round(record["sites"] * SITE_UM * HEIGHT_UM, 3)
        for cell in cells:
            (root / "cells" / cell / f"{cell}.spice").write_text(netlist.spice_text(root, cell, "jinja2"))

        extracted = root / "build" / "extracted"
        command = ["signoff", "extract", "signoff/mcml.toml", *cells, "--to", str(extracted), "--out", str(root / "build" / "extract_log"), "-j", "1"]
        run = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
        missing = [cell for cell in cells if not (extracted / f"{cell}.spice").is_file()]
        if run.returncode != 0 or missing:
            tail = [line for line in run.stdout.splitlines() if line.strip()][-3:]
            raise CellSearchError(f"signoff extract failed in {root} (exit {run.returncode}): {' | '.join(tail)}")

        includes = [extracted / f"{cell}.spice" for cell in cells]
        stick = sticks.load(root, self.cell)
        fingers = {device.size: device.ng for device in stick.devices.values()}
        point = dict(self.segment)
        for level, (width, length), key in (("upper", pairs.upper, "pair"), ("lower", pairs.lower, "lower")):
            point.update({f"w_{level}": microns(width), f"l_{level}": microns(length), f"ng_{level}": fingers[key]})
        dc = self.runner.run("layout_dc", TREE_DECKS[self.cell], {corner.name: [point] for corner in self.dc_corners}, self.dc_corners, includes, trees.raw_figures(self.tree))
        tran = self.runner.run("layout_tran", ROOT / "benches" / f"{self.cell}_tran.sp", {corner.name: [point] for corner in self.tran_corners}, self.tran_corners, includes, trees.tran_figures(self.tree))
        record["dc"] = {name: trees.derive(self.tree, results[0], f"{self.cell} at {name}") for name, results in dc.items()}
        record["tran"] = {name: trees.derive_tran(self.tree, results[0], f"{self.cell} at {name}") for name, results in tran.items()}
        reasons = tree_reasons(self.tree, record["dc"])
        for name, figures in record["tran"].items():
            if figures["ssr"] is None:
                reasons.append(f"an edge never crosses at {name}")
            elif figures["ssr"] > SSR_LIMIT:
                reasons.append(f"ssr {figures['ssr']:.3g} over {SSR_LIMIT:g} at {name}")
        record["reasons"] = reasons
        rows = rows_at(TREE_ROWS, tuple(record["dc"]))
        record["shortfall"] = shortfall(record["dc"], rows)
        delays = [figures["delay_ps"] for figures in record["tran"].values()]
        record["delay_ps"] = record["tran"]["tt"]["delay_ps"]
        record["meets_delay"] = None not in delays and all(
            figures["delay_ps"] <= ROW_BY_NAME[DELAY_ROWS[name]].high for name, figures in record["tran"].items())
        return record


def move(kind, pairs, widths, fits=lambda pairs: True):
    """The point one drawable grid step wider in its upper or lower pair; None at the grid's end."""
    key = {"upper W": "upper", "lower W": "lower"}[kind]
    width, length = getattr(pairs, key)
    for candidate in widths:
        if candidate > width + 1e-9:
            moved = replace(pairs, **{key: (candidate, length)})
            if fits(moved):
                return moved
    return None


# TABLE

COLUMNS = (
    "cell", "upper_w_um", "upper_l_um", "lower_w_um", "lower_l_um", "stage",
    "pre_delay_tt_ps", "pre_delay_ss_ps", "pre_av_min", "pre_nm_min_v", "pre_vsr_1_min", "pre_swing_min_v",
    "pre_area_um2", "pre_front", "drawn", "post_delay_tt_ps", "post_delay_ss_ps", "post_av_min", "post_nm_min_v",
    "post_vsr_1_min", "post_swing_min_v", "drawn_area_um2", "post_front", "chosen", "reason",
)


def least(figures_by_corner, *names):
    values = [figures[name] for figures in figures_by_corner.values() for name in names if figures.get(name) is not None]
    return f"{min(values):.4g}" if values else ""


def delay_of(record, corner):
    figures = record.get("tran", {}).get(corner)
    return f"{figures['delay_ps']:.1f}" if figures and figures.get("delay_ps") is not None else ""


def table_row(cell, record, stage, prefix="pre"):
    pairs = record["pairs"]
    row = {column: "" for column in COLUMNS}
    row.update(cell=cell, stage=stage, upper_w_um=pairs.upper[0], upper_l_um=pairs.upper[1], lower_w_um=pairs.lower[0], lower_l_um=pairs.lower[1],
               reason="; ".join(record.get("reasons", [])))
    dc = record.get("dc", {})
    row.update({
        f"{prefix}_delay_tt_ps": delay_of(record, "tt"), f"{prefix}_delay_ss_ps": delay_of(record, "ss"),
        f"{prefix}_av_min": least(dc, "av"), f"{prefix}_nm_min_v": least(dc, "nm"),
        f"{prefix}_swing_min_v": least(dc, "swing_y", "swing_y_n"),
    })
    vsr = [figures["i_on_1"] / figures["i_tail_1"] for figures in dc.values() if figures.get("i_tail_1")]
    row[f"{prefix}_vsr_1_min"] = f"{min(vsr):.4g}" if vsr else ""
    return row


def write_table(path, rows, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by {source}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


# RUN

def run(cell, workers, folder, drawn=DRAWN_CAP, resizes=RESIZE_CAP, log=print):
    from best_tail.search import Template

    begin = time.monotonic()
    counts = plan_counts(drawn=drawn, resizes=resizes)
    check_counts(counts)
    log("planned points a corner: " + ", ".join(f"{stage} {count}" for stage, count in counts.items()))
    known = spec_corners()
    dc_corners = tuple(known[name] for name in MARGIN_CORNERS)
    tran_corners = tuple(known[name] for name in TRAN_CORNERS)
    runner = Runner(folder, workers, log)
    unit = read_unit()
    template, buffer_template = CellTemplate(cell), Template()
    try:
        finder = CellSearch(cell, runner, template, unit, dc_corners, tran_corners, buffer_template=buffer_template)
        records, nearest = finder.dc_stage()
        kept = finder.transient_stage(records)
        for record in kept:
            fit, _ = template.fit(record["pairs"])
            record["power_uw"] = round(tran_corners[0].vdd * unit.current_ua, 4)
            record["pre_area_um2"] = round(fit["sites"] * SITE_UM * HEIGHT_UM, 3)
        rows = []
        for record in kept:
            row = table_row(cell, record, "transient")
            row["pre_area_um2"] = record["pre_area_um2"]
            if nearest:
                row["reason"] = "nearest miss of the DC rows, carried on: " + row["reason"]
            rows.append(row)
        front = pareto.front([dict(delay_ps=record["delay_ps"], power_uw=record["power_uw"], area_um2=record["pre_area_um2"], index=index) for index, record in enumerate(kept)], OBJECTIVES)
        picked = pareto.spread(front, "delay_ps", drawn) if front else []
        for entry in front:
            rows[entry["index"]]["pre_front"] = "yes"
        log(f"pre-layout front: {len(front)} points, {len(picked)} go to layout")

        layout = CellLayout(cell, runner, Path(folder) / "layout", dc_corners, tran_corners)
        drawn_records = []
        for entry in picked:
            pairs = kept[entry["index"]]["pairs"]
            attempt, trail = 0, []
            while True:
                record = layout.evaluate(pairs)
                record["power_uw"] = kept[entry["index"]]["power_uw"]
                record["trail"] = list(trail)
                drawn_records.append(record)
                log(f"layout: {describe(pairs)}: " + ("passes" if not record["reasons"] else "; ".join(record["reasons"][:3])))
                # A point that misses only because no pair on the grid can meet its rows is not moved
                if not record["reasons"] or attempt >= resizes or nearest:
                    break
                moved = None
                while moved is None and attempt < len(MOVES):
                    kind = MOVES[attempt]
                    moved = move(kind, pairs, finder.widths, lambda candidate: template.fit(candidate)[0] is not None)
                    attempt += 1
                if moved is None:
                    break
                pairs = moved
                trail.append(kind)

        passing = [record for record in drawn_records if not record["reasons"] and record.get("delay_ps") is not None]
        post_front = pareto.front([dict(delay_ps=record["delay_ps"], power_uw=record["power_uw"], area_um2=record["area_um2"], index=index)
                                   for index, record in enumerate(drawn_records) if record in passing], OBJECTIVES)
        on_front = {entry["index"] for entry in post_front}
        chosen, why = choose([drawn_records[index] for index in on_front] if on_front else drawn_records)
        for index, record in enumerate(drawn_records):
            row = table_row(cell, record, "layout", prefix="post")
            row.update(drawn="yes", drawn_area_um2=record.get("area_um2", ""), post_front="yes" if index in on_front else "", chosen="yes" if record is chosen else "")
            if record["trail"]:
                row["reason"] = "; ".join([f"re-sized by {', '.join(record['trail'])}"] + record["reasons"])
            rows.append(row)
    finally:
        template.close()
        buffer_template.close()
    return {"counts": counts, "times": dict(runner.times), "seconds": time.monotonic() - begin, "chosen": chosen, "why": why, "rows": rows + finder.rows}


def describe(pairs):
    return f"upper {pairs.upper[0]:g}/{pairs.upper[1]:g}, lower {pairs.lower[0]:g}/{pairs.lower[1]:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.cell_search")
    parser.add_argument("cell", choices=sorted(cell for cell in trees.TREES if not trees.TREES[cell].regenerative))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=Path("build/size"))
    parser.add_argument("--table", type=Path, help="CSV of every point")
    parser.add_argument("--write", action="store_true", help="write the chosen point to cells/CELL/sizing.toml")
    args = parser.parse_args(argv)
    folder = args.out / f"cell_{args.cell}"
    if folder.exists():
        shutil.rmtree(folder)
    source = f"python -m best_tail.cell_search {args.cell}"
    try:
        summary = run(args.cell, args.workers, folder)
    except (CellSearchError, SearchError, BenchError, DeckError, trees.TreeError, pareto.ParetoError) as error:
        print(f"cell_search: {error}", file=sys.stderr)
        return 1
    for stage, entry in summary["times"].items():
        per_point = entry.seconds / entry.points if entry.points else 0
        print(f"stage {stage}: {entry.points} points, {entry.seconds:.1f} s, {per_point:.3f} s a point on {args.workers} workers")
    print(f"search time: {summary['seconds']:.1f} s")
    table = args.table or folder / f"{args.cell}_search.csv"
    write_table(table, summary["rows"], source)
    print(f"table: {table}")
    chosen = summary["chosen"]
    if chosen is None:
        print(f"cell_search: {summary['why']}", file=sys.stderr)
        return 1
    print(f"chosen: {describe(chosen['pairs'])}, delay {chosen['delay_ps']:.1f} ps at tt, {summary['why']}")
    if args.write:
        (ROOT / "cells" / args.cell / "sizing.toml").write_text(sizing_text(chosen["pairs"], source))
        print(f"wrote cells/{args.cell}/sizing.toml")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
