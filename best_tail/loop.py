import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from best_tail import netlist, pareto, search, sticks
from best_tail.bench import BenchError, DeckError
from best_tail.constraints import ROW_BY_NAME, rows_at
from best_tail.search import (
    CELL, DC_DECK, DC_FIGURES, ROOT, TRAN_DECK, TRAN_FIGURES, Grid, Runner, Search, SearchError,
    judge, microns, plan_counts, check_counts, supply_point, unit_current_ua, vrfp_windows, window_reasons,
)

BIAS = "mcml_bias"
SITE_UM = 0.48
HEIGHT_UM = 5.04
LAYOUT_ROWS = ("swing_y", "swing_y_n", "av", "nm", "cmrr", "vsr_1", "vsr")
BIAS_ROWS = ("bias_replica_swing", "bias_phase_margin")
BIAS_BENCH = ROOT / "benches" / "mcml_bias_bench.py"
COPIED = ("cells", "signoff", "lef", "verilog", "benches")
OBJECTIVES = ("delay_ps", "power_uw", "area_um2")


class LoopError(Exception):
    pass


# SWING RESISTOR

def segment_length(runner, corner, iu_ua, vref, width_um):
    """Length of one segment of the swing resistor's string that sets IREF = vref / R at the typical corner."""
    try:
        return search.segment_for(search.segment_fit(runner, corner, width_um), iu_ua, vref)
    except SearchError as error:
        raise LoopError(str(error)) from None


# LAYOUT STAGE

class Layout:
    def __init__(self, point, runner, windows, folder, ideal_bias):
        self.point = point
        self.runner = runner
        self.windows = windows
        self.folder = Path(folder).resolve()
        self.ideal_bias = ideal_bias
        self.corner_tt = point.tran_corners[0]
        self.vref = float(self.corner_tt.params.get("vref", 0))
        with open(ROOT / "cells" / BIAS / "sizing.toml", "rb") as handle:
            self.bias_sizing = tomllib.load(handle)
        self.segment_width = float(self.bias_sizing["segment"]["w_um"])
        self.segments = {}
        self.count = 0

    def segment(self, step):
        if step not in self.segments:
            self.segments[step] = segment_length(self.runner, self.corner_tt, unit_current_ua(step), self.vref, self.segment_width)
        return self.segments[step]

    def root_for(self, sizes):
        self.count += 1
        root = self.folder / f"point_{self.count}"
        if root.exists():
            shutil.rmtree(root)
        for name in COPIED:
            shutil.copytree(ROOT / name, root / name)
        segment = self.segment(sizes.step) if not self.ideal_bias else float(self.bias_sizing["segment"]["l_um"])
        (root / "cells" / "unit.toml").write_text(search.unit_toml(sizes))
        (root / "cells" / CELL / "sizing.toml").write_text(search.buffer_sizing_toml(sizes))
        (root / "cells" / BIAS / "sizing.toml").write_text(bias_sizing_text(self.bias_sizing, sizes, segment))
        return root, segment

    def schematics(self, root, cells):
        # signoff extract compares the layout with the schematic, so the point's own is written first
        for cell in cells:
            (root / "cells" / cell / f"{cell}.spice").write_text(netlist.spice_text(root, cell, "jinja2"))

    def evaluate(self, sizes):
        """Draws, extracts and simulates one point; returns its record."""
        record = {"sizes": sizes, "reasons": []}
        root, segment = self.root_for(sizes)
        record["segment_l_um"] = segment
        cells = [CELL] if self.ideal_bias else [CELL, BIAS]
        try:
            for cell in cells:
                _, sites = sticks.build(root, cell, root / "build" / "gds")
                if cell == CELL:
                    record["sites"] = sites
        except sticks.StickError as error:
            record["reasons"] = [f"{cell} cannot be drawn: {str(error).splitlines()[0]}"]
            return record
        record["area_um2"] = round(record["sites"] * SITE_UM * HEIGHT_UM, 3)
        self.schematics(root, cells)

        extracted = root / "build" / "extracted"
        command = ["signoff", "extract", "signoff/mcml.toml", *cells, "--to", str(extracted), "--out", str(root / "build" / "extract_log"), "-j", "1"]
        run = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
        missing = [cell for cell in cells if not (extracted / f"{cell}.spice").is_file()]
        if run.returncode != 0 or missing:
            tail = [line for line in run.stdout.splitlines() if line.strip()][-3:]
            raise LoopError(f"signoff extract failed in {root} (exit {run.returncode}): {' | '.join(tail)}")

        includes = [extracted / f"{cell}.spice" for cell in cells]
        common = {"w_segment": microns(self.segment_width), "l_segment": microns(segment)}
        bias_reasons = []
        if not self.ideal_bias:
            record["bias"] = self.bias_bench(root, extracted / f"{BIAS}.spice")
            rows = [replace(ROW_BY_NAME[name], corners=tuple(record["bias"])) for name in BIAS_ROWS]
            bias_reasons = [f"{BIAS} {reason}" for reason in judge(record["bias"], rows)]
        if self.ideal_bias:
            ideal = root / "ideal_bias.spice"
            ideal.write_text(search.ideal_bias())
            includes.append(ideal)
            fit, _ = search.Template(root).fit(sizes)
            common.update(search.size_point(sizes, fit))
        fingers = self.fingers(root)
        dc_point = dict(common, w_pair=microns(sizes.pair[0]), l_pair=microns(sizes.pair[1]), ng_pair=fingers)

        dc = self.runner.run("layout_dc", DC_DECK, {corner.name: [dc_point] for corner in self.point.dc_corners}, self.point.dc_corners, includes, DC_FIGURES)
        tran = self.runner.run("layout_tran", TRAN_DECK, {corner.name: [common] for corner in self.point.tran_corners}, self.point.tran_corners, includes, TRAN_FIGURES)
        record["dc"] = {corner: results[0] for corner, results in dc.items()}
        record["tran"] = {corner: results[0] for corner, results in tran.items()}

        rows = rows_at(LAYOUT_ROWS, tuple(corner.name for corner in self.point.dc_corners))
        reasons = judge(record["dc"], rows) + bias_reasons
        if not self.ideal_bias:
            reasons += window_reasons(record["dc"], self.windows)
        ssr_row = replace(ROW_BY_NAME["ssr"], corners=tuple(record["tran"]))
        reasons += judge(record["tran"], [ssr_row])
        record["reasons"] = reasons
        record["shortfall"] = search.shortfall(record["dc"], rows) + search.shortfall(record["tran"], [ssr_row])
        record["delay_ps"] = record["tran"][self.corner_tt.name].get("delay_ps")
        record["meets_delay"] = search.meets_required(record["tran"])
        return record

    def bias_bench(self, root, netlist):
        """The bias bench on the point's extracted mcml_bias at the transient corners (tt and ss), as {corner: figures}."""
        def one(corner):
            folder = root / "build" / "bias" / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.sp"
            header.write_text("\n".join(corner.header()) + "\n")
            command = [sys.executable, str(BIAS_BENCH), "--root", str(root), "--netlist", str(netlist), "--header", str(header),
                       "--dir", str(folder / "run"), "--vref", str(corner.params["vref"]), "--no-settling"]
            run = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
            if run.returncode != 0:
                raise LoopError(f"bias bench at {corner.name} in {root}: {run.stderr.strip()}")
            return corner.name, bias_figures(run.stdout, f"bias bench at {corner.name}")

        with ThreadPoolExecutor(max_workers=len(self.point.tran_corners)) as pool:
            return dict(pool.map(one, self.point.tran_corners))

    def fingers(self, root):
        stick = sticks.load(root, CELL)
        return stick.devices["M1"].ng


def bias_figures(text, where):
    """Figures the bias bench printed as name = value, each row's figure or its name_defined = 0 among them."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            number = float(value)
        except ValueError:
            raise LoopError(f"{where}: garbled line '{line.strip()}'") from None
        if not equals or not name.isidentifier() or not math.isfinite(number):
            raise LoopError(f"{where}: garbled line '{line.strip()}'")
        figures[name] = number
    for row in BIAS_ROWS:
        figure = ROW_BY_NAME[row].figure
        if figure not in figures and figures.get(f"{figure}_defined") != 0:
            raise LoopError(f"{where}: no {figure} and no {figure}_defined = 0")
    return figures


def bias_sizing_text(sizing, sizes, segment_l_um, source=""):
    lines = [f"# [pair], [segment] and [ota_tail] written by {source}" if source else "", f"drive = {sizing.get('drive', 1)}", ""]
    for key, table in sizing.items():
        if not isinstance(table, dict):
            continue
        width, length = table["w_um"], table["l_um"]
        if key == "pair":
            width, length = sizes.pair
        elif key == "segment":
            length = segment_l_um
        elif key == "ota_tail":
            # Two thirds of the unit tail's W/L, so the OTA current follows the unit. At 2/3 Iu the
            # replica loop keeps 60 degrees at ff with one buffer and settles a step in 200 ns at ss.
            width, length = sizes.tail[0], round(1.5 * sizes.tail[1] / 0.005) * 0.005
        lines += [f"[{key}]", f"w_um = {width:g}", f"l_um = {length:g}", ""]
    return "\n".join(lines).rstrip() + "\n"


MOVES = ("pair W", "load W", "unit current")


def move(kind, sizes, tails, grid, fits=lambda sizes: True, kept=None):
    """The point one drawable grid step on: a wider pair or load, or the nearest kept unit current; None at the grid's end.

    A move of the current goes to the nearest current below whose unit, with the point's load, the
    trees stage kept (kept holds unit_key of each), and above where none lies below (DR-33).
    """
    if kind == "unit current":
        steps = [step for step in sorted(tails) if step != sizes.step and (kept is None or unit_key(replace(sizes, step=step, tail=tails[step])) in kept)]
        below = [step for step in steps if step < sizes.step]
        above = [step for step in steps if step > sizes.step]
        target = below[-1] if below else (above[0] if above else None)
        return replace(sizes, step=target, tail=tails[target]) if target is not None else None
    key, widths = {"pair W": ("pair", grid.pair_widths), "load W": ("load", grid.load_widths)}[kind]
    width, length = getattr(sizes, key)
    for candidate in widths:
        if candidate > width + 1e-9:
            moved = replace(sizes, **{key: (candidate, length)})
            if fits(moved):
                return moved
    return None


# CHOICE

def choose(records):
    """Least power among the points that meet t_required, else the fastest point, of the units that fail fewest tree rows."""
    timed = [record for record in records if record.get("delay_ps") is not None]
    if timed:
        fewest = min(len(record.get("tree_reasons", [])) for record in timed)
        timed = [record for record in timed if len(record.get("tree_reasons", [])) == fewest]
    drawn = [record for record in timed if not record["reasons"]]
    if not drawn:
        if not timed:
            return None, "no drawn point was simulated"
        # The library still needs a unit, so the nearest miss is taken and its rows stand pending
        nearest = min(timed, key=lambda record: (len(record["reasons"]), record.get("shortfall", 0), record["delay_ps"]))
        return nearest, "no drawn point passes every row; the one with the fewest failing rows and the least shortfall"
    meeting = [record for record in drawn if record["meets_delay"]]
    if meeting:
        return min(meeting, key=lambda record: (record["power_uw"], record["delay_ps"])), "least power of the points that meet t_required"
    return min(drawn, key=lambda record: (record["delay_ps"], record["power_uw"])), "fastest point, because none meets t_required"


# TABLE

COLUMNS = (
    "supply", "current_ua", "tail_w_um", "tail_l_um", "tail_copy_ratio", "load_w_um", "load_l_um", "pair_w_um", "pair_l_um",
    "hold_ratio", "stage", "pre_delay_tt_ps", "pre_delay_ss_ps", "pre_av_min", "pre_nm_min_v", "power_uw", "pre_area_um2",
    "pre_front", "drawn", "post_delay_tt_ps", "post_delay_ss_ps", "post_av_min", "post_nm_min_v", "post_swing_min_v",
    "drawn_area_um2", "post_front", "chosen", "reason",
)


def table_row(supply, record, stage):
    sizes = record["sizes"]
    row = {column: "" for column in COLUMNS}
    row.update(
        supply=supply, current_ua=f"{sizes.current_ua:.4g}", stage=stage,
        tail_w_um=sizes.tail[0], tail_l_um=sizes.tail[1], load_w_um=sizes.load[0], load_l_um=sizes.load[1],
        pair_w_um=sizes.pair[0], pair_l_um=sizes.pair[1], reason="; ".join(record.get("reasons", [])),
        tail_copy_ratio=f"{record['tail_ratio']:.4f}" if record.get("tail_ratio") is not None else "",
        hold_ratio=record.get("hold_ratio", ""),
    )
    return row


def minimum(figures_by_corner, name):
    values = [figures[name] for figures in figures_by_corner.values() if figures.get(name) is not None]
    return f"{min(values):.4g}" if values else "undefined"


def delay_at(figures_by_corner, names):
    for name in names:
        if name in figures_by_corner:
            value = figures_by_corner[name].get("delay_ps")
            return f"{value:.1f}" if value is not None else "undefined"
    return ""


# RUN

def run(supply, smoke, workers, folder, drawn, resizes, log=print):
    begin = time.monotonic()
    grid = Grid.smoke() if smoke else Grid.full()
    counts = plan_counts(grid, drawn, resizes)
    check_counts(counts)
    log("planned points a corner: " + ", ".join(f"{stage} {count}" for stage, count in counts.items()))

    point = supply_point(supply, smoke)
    windows = vrfp_windows(point)
    runner = Runner(folder, workers, log)
    template = search.Template()
    finder = Search(point, grid, runner, windows, template)
    records = finder.run()
    vdd = point.tran_corners[0].vdd
    for record in records:
        fit, _ = template.fit(record["sizes"])
        record["tail_ratio"] = finder.tail_ratios.get(record["sizes"].step)
        record["power_uw"] = round(vdd * record["sizes"].current_ua, 4)
        record["pre_area_um2"] = round(fit["sites"] * SITE_UM * HEIGHT_UM, 3)
        record["pre_delay_ps"] = record["tran"][point.tran_corners[0].name]["delay_ps"]

    # Units that a re-size reaches are judged on the trees too, before they are drawn
    tree_reasons = {unit_key(record["sizes"]): record.get("tree_reasons", []) for record in records}
    hold_ratios = {unit_key(record["sizes"]): record.get("hold_ratio", "") for record in records}
    tree_figures = {unit_key(record["sizes"]): record.get("trees", {}) for record in records}

    def trees_of(sizes):
        key = unit_key(sizes)
        if key not in tree_reasons:
            probe = {"sizes": sizes, "reasons": []}
            finder.tree_stage([probe])
            tree_reasons[key] = probe["tree_reasons"]
            hold_ratios[key] = probe.get("hold_ratio", "")
            tree_figures[key] = probe.get("trees", {})
        return tree_reasons[key]

    rows = []
    for record in records:
        row = table_row(supply, record, "transient")
        if record.get("tree_reasons"):
            row["reason"] = "nearest miss of the trees, carried on: " + "; ".join(record["tree_reasons"])
        row.update(
            pre_delay_tt_ps=delay_at(record["tran"], ("tt", "tt_nt")), pre_delay_ss_ps=delay_at(record["tran"], ("ss", "ss_nt")),
            pre_av_min=minimum(record["dc"], "av"), pre_nm_min_v=minimum(record["dc"], "nm"),
            power_uw=record["power_uw"], pre_area_um2=record["pre_area_um2"],
        )
        rows.append((record, row))

    front = pareto.front(
        [dict(delay_ps=record["pre_delay_ps"], power_uw=record["power_uw"], area_um2=record["pre_area_um2"], index=index) for index, record in enumerate(records)],
        OBJECTIVES,
    )
    picked = pareto.spread(front, "delay_ps", drawn) if front else []
    for entry in front:
        rows[entry["index"]][1]["pre_front"] = "yes"
    log(f"pre-layout front: {len(front)} points, {len(picked)} go to layout")

    layout = Layout(point, runner, windows, Path(folder) / "layout", point.ideal_bias)
    tails = finder.tails
    kept = {unit_key(record["sizes"]) for record in records}
    drawn_records = []
    layout_seconds, layout_points = 0.0, 0
    for entry in picked:
        sizes = records[entry["index"]]["sizes"]
        attempt, trail = 0, []
        while True:
            started = time.monotonic()
            record = layout.evaluate(sizes)
            layout_seconds += time.monotonic() - started
            layout_points += 1
            record["tree_reasons"] = trees_of(sizes)
            record["tail_ratio"] = finder.tail_ratios.get(sizes.step)
            record["hold_ratio"] = hold_ratios.get(unit_key(sizes), "")
            record["trees"] = tree_figures.get(unit_key(sizes), {})
            record["power_uw"] = round(vdd * sizes.current_ua, 4)
            record["trail"] = list(trail)
            drawn_records.append(record)
            log(f"layout: {describe(sizes)}: " + ("passes" if not record["reasons"] else "; ".join(record["reasons"][:3])))
            if not record["reasons"] or attempt >= resizes:
                break
            # The n-th re-size takes the n-th kind of move that the point still allows
            fits = lambda candidate: template.fit(candidate)[0] is not None
            moved = None
            while moved is None and attempt < len(MOVES):
                kind = MOVES[attempt]
                moved = move(kind, sizes, tails, grid, fits, kept)
                attempt += 1
            if moved is None:
                break
            sizes = moved
            trail.append(kind)

    passing = [record for record in drawn_records if not record["reasons"] and record.get("delay_ps") is not None]
    post_front = pareto.front(
        [dict(delay_ps=record["delay_ps"], power_uw=record["power_uw"], area_um2=record["area_um2"], index=index) for index, record in enumerate(drawn_records) if record in passing],
        OBJECTIVES,
    )
    on_front = {entry["index"] for entry in post_front}
    chosen, why = choose([drawn_records[index] for index in on_front] if on_front else drawn_records)

    for index, record in enumerate(drawn_records):
        row = table_row(supply, record, "layout")
        reasons = ([f"re-sized by {', '.join(record['trail'])}"] if record["trail"] else []) + record["reasons"]
        reasons += [f"trees: {reason}" for reason in record["tree_reasons"]]
        row.update(drawn="yes", power_uw=record["power_uw"], reason="; ".join(reasons))
        if "dc" in record:
            row.update(
                post_delay_tt_ps=delay_at(record["tran"], ("tt", "tt_nt")), post_delay_ss_ps=delay_at(record["tran"], ("ss", "ss_nt")),
                post_av_min=minimum(record["dc"], "av"), post_nm_min_v=minimum(record["dc"], "nm"),
                post_swing_min_v=min(minimum(record["dc"], "swing_y"), minimum(record["dc"], "swing_y_n")),
                drawn_area_um2=record.get("area_um2", ""),
            )
        row["post_front"] = "yes" if index in on_front else ""
        row["chosen"] = "yes" if record is chosen else ""
        rows.append((record, row))

    times = dict(runner.times)
    times["layout"] = search.StageTime(layout_points, layout_seconds)
    summary = {
        "counts": counts, "times": times, "seconds": time.monotonic() - begin,
        "chosen": chosen, "why": why, "rows": [row for _, row in rows] + [row_of_dropped(supply, row) for row in finder.rows],
        "layout": layout,
    }
    template.close()
    return summary


def unit_key(sizes):
    return (sizes.step, sizes.tail, sizes.load)


def row_of_dropped(supply, row):
    out = {column: "" for column in COLUMNS}
    out.update(supply=supply, current_ua=row["current_ua"], tail_w_um=row["tail_w_um"] or "", tail_l_um=row["tail_l_um"] or "",
               load_w_um=row["load_w_um"] or "", load_l_um=row["load_l_um"] or "", pair_w_um=row["pair_w_um"] or "",
               pair_l_um=row["pair_l_um"] or "", stage=row["stage"], reason=row["reason"],
               pre_av_min=row.get("pre_av_min", ""), pre_nm_min_v=row.get("pre_nm_min_v", ""),
               tail_copy_ratio=row.get("tail_copy_ratio", ""), hold_ratio=row.get("hold_ratio", ""))
    return out


def describe(sizes):
    return (f"{sizes.current_ua:.4g} uA, tail {sizes.tail[0]:g}/{sizes.tail[1]:g}, load {sizes.load[0]:g}/{sizes.load[1]:g}, "
            f"pair {sizes.pair[0]:g}/{sizes.pair[1]:g}")


def write_table(path, rows, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by {source}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def write_sizing(chosen, layout, source):
    sizes = chosen["sizes"]
    tt = layout.corner_tt.name
    bias = {"vrfn_v": chosen["dc"][tt]["vrfn_bias"], "vrfp_v": chosen["dc"][tt]["vrfp_bias"]}
    (ROOT / "cells" / "unit.toml").write_text(search.unit_toml(sizes, bias, source))
    (ROOT / "cells" / CELL / "sizing.toml").write_text(search.buffer_sizing_toml(sizes, source))
    (ROOT / "cells" / BIAS / "sizing.toml").write_text(bias_sizing_text(layout.bias_sizing, sizes, chosen["segment_l_um"], source).lstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.loop")
    parser.add_argument("cell", choices=[CELL])
    parser.add_argument("--supply", choices=["1.2", "0.7"], default="1.2")
    parser.add_argument("--smoke", action="store_true", help="the CI sub-grid at tt and ss, 2 drawn points and 1 re-size")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=Path("build/size"))
    parser.add_argument("--table", type=Path, help="CSV of every point")
    parser.add_argument("--write", action="store_true", help="write the chosen point to cells/")
    parser.add_argument("--study", action="store_true", help="a run whose table is its result, so no chosen point is no error")
    args = parser.parse_args(argv)

    drawn, resizes = (2, 1) if args.smoke else (search.DRAWN_CAP, search.RESIZE_CAP)
    name = f"{'smoke' if args.smoke else 'full'}_{args.supply.replace('.', 'v')}"
    folder = args.out / name
    if folder.exists():
        shutil.rmtree(folder)
    source = f"python -m best_tail.loop {args.cell} --supply {args.supply}" + (" --smoke" if args.smoke else "")
    try:
        summary = run(args.supply, args.smoke, args.workers, folder, drawn, resizes)
    except (SearchError, LoopError, BenchError, DeckError, pareto.ParetoError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print("counts planned a corner: " + ", ".join(f"{stage} {count}" for stage, count in summary["counts"].items()))
    for stage, entry in summary["times"].items():
        per_point = entry.seconds / entry.points if entry.points else 0
        print(f"stage {stage}: {entry.points} points, {entry.seconds:.1f} s, {per_point:.3f} s a point on {args.workers} workers")
    print(f"loop time: {summary['seconds']:.1f} s")
    table = args.table or folder / f"{args.cell}_search.csv"
    write_table(table, summary["rows"], source)
    print(f"table: {table}")
    chosen = summary["chosen"]
    if chosen is None:
        print(f"loop: {summary['why']}", file=sys.stderr)
        return 0 if args.study and not args.write else 1
    print(f"chosen: {describe(chosen['sizes'])}, delay {chosen['delay_ps']:.1f} ps at {summary['layout'].corner_tt.name}, {summary['why']}")
    if chosen.get("trees") and chosen.get("dc"):
        (least, cell, at), (greatest, buffer_at) = search.swing_extremes(chosen["trees"], chosen["dc"])
        vref = summary["layout"].vref
        print(f"replica target: least tree swing {least:.4f} V ({cell} at {at}, before layout), greatest buffer swing "
              f"{greatest:.4f} V (at {buffer_at}, extracted), centred at vref {search.centred_vref(vref, least, greatest):.4f} V against {vref:g} V")
    if args.write:
        write_sizing(chosen, summary["layout"], source)
        print("wrote cells/unit.toml, cells/mcml_buf_x1/sizing.toml and cells/mcml_bias/sizing.toml")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
