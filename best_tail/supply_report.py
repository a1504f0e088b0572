import argparse
import os
import subprocess
import sys
from pathlib import Path

from best_tail.bench import BenchError, DeckError, run_corners
from best_tail.constraints import SUPPLY_CORNERS
from best_tail.search import spec_corners
from best_tail.supply import SupplyError, derive_folder

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mcml_buf_x1_supply.sp"
FIGURES = [
    "vectors", "i_mean_ua", "i_pp_ua", "ripple_raw_pct", "ripple_db",
    "kit_i_mean_ua", "kit_i_pp_ua", "kit_ripple_raw_pct",
]
VECTORS = 64


class ReportError(Exception):
    pass


def includes(extracted):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ReportError("PDK_ROOT is not set, so the kit's standard cells cannot be included")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    paths = [Path(extracted) / "mcml_buf_x1.spice", Path(extracted) / "mcml_bias.spice", kit]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ReportError(f"missing netlists: {', '.join(missing)}")
    return paths


def measure(extracted, folder, workers):
    known = spec_corners()
    corners = [known[name] for name in SUPPLY_CORNERS]
    sessions = run_corners(DECK, corners, [{}], includes(extracted), FIGURES, folder, workers)
    for name, session in sessions.items():
        if session.figures[0]["vectors"] != VECTORS:
            raise ReportError(f"{name}: {session.figures[0]['vectors']:g} vectors, expected {VECTORS}")
    return {name: {**session.figures[0], **derive_folder(session.folder)} for name, session in sessions.items()}


def report_text(figures, command):
    lines = [
        "# Supply current of mcml_buf_x1 beside sg13g2_buf_1",
        "",
        "Both cells run on one bench (`benches/mcml_buf_x1_supply.sp`): the same pseudo-random sequence "
        f"(seed 1, {VECTORS} vectors, one every 2 ns) drives two drivers of each cell's own kind into a fan-out of four, "
        "and the supply current of the cell under test is read through its own VDD source. "
        "mcml_buf_x1 is the extracted cell on the extracted mcml_bias, and sg13g2_buf_1 is the kit's netlist. "
        "The mean of each vector is taken over a window that starts where the cell's own input crosses its middle "
        "(`best_tail/supply.py`), so the charge of an edge falls in the vector that caused it. "
        "The figures are reported and not gated here; the ripple ratio and the mean step are spec rows of the sign-off.",
        "",
        f"Written by `{command}`.",
        "",
        "| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, values in figures.items():
        lines.append(f"| {corner} | mcml_buf_x1 | {values['i_mean_ua']:.2f} | {values['i_pp_ua']:.2f} | {values['ripple_raw_pct']:.1f} | {values['mean_step_pct']:.2f} |")
        lines.append(f"| {corner} | sg13g2_buf_1 | {values['kit_i_mean_ua']:.2f} | {values['kit_i_pp_ua']:.1f} | {values['kit_ripple_raw_pct']:.0f} | {values['kit_mean_step_pct']:.0f} |")
    lines += [
        "",
        "| corner | peak-to-peak of mcml_buf_x1 over that of sg13g2_buf_1 (dB) |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {values['ripple_db']:.1f} |" for corner, values in figures.items()]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.supply_report")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--folder", type=Path, default=Path("build/supply_report"))
    parser.add_argument("--out", type=Path, default=Path("reports/supply_current.md"))
    parser.add_argument("--workers", type=int, default=len(SUPPLY_CORNERS))
    args = parser.parse_args(argv)
    command = f"python -m best_tail.supply_report --out {args.out}"
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    if revision:
        command += f"` on a build of `{revision}"
    try:
        figures = measure(args.extracted, args.folder, args.workers)
    except (ReportError, BenchError, DeckError, SupplyError) as error:
        print(f"supply_report: {error}", file=sys.stderr)
        return 1
    args.out.write_text(report_text(figures, command))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
