import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from best_tail.bench import BenchError, DeckError, run_corners
from best_tail.constraints import SUPPLY_CORNERS
from best_tail.search import spec_corners
from best_tail.supply import SupplyError, derive_folder

ROOT = Path(__file__).resolve().parent.parent
FIGURES = [
    "vectors", "i_mean_ua", "i_pp_ua", "ripple_raw_pct", "ripple_db",
    "kit_i_mean_ua", "kit_i_pp_ua", "kit_ripple_raw_pct",
]
VECTORS = 64


@dataclass(frozen=True)
class SupplyBench:
    cell: str
    kit: str
    inputs: int

    @property
    def deck(self):
        return ROOT / "benches" / f"{self.cell}_supply.sp"


BENCHES = (
    SupplyBench("mcml_buf_x1", "sg13g2_buf_1", 1),
    SupplyBench("mcml_and2_x1", "sg13g2_nand2_1", 2),
    SupplyBench("mcml_xor2_x1", "sg13g2_xor2_1", 2),
)


class ReportError(Exception):
    pass


def includes(extracted, cell="mcml_buf_x1"):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ReportError("PDK_ROOT is not set, so the kit's standard cells cannot be included")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    paths = [Path(extracted) / f"{cell}.spice", Path(extracted) / "mcml_bias.spice", kit]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ReportError(f"missing netlists: {', '.join(missing)}")
    return paths


def measure(extracted, folder, workers, bench=BENCHES[0]):
    known = spec_corners()
    corners = [known[name] for name in SUPPLY_CORNERS]
    sessions = run_corners(bench.deck, corners, [{}], includes(extracted, bench.cell), FIGURES, Path(folder) / bench.cell, workers)
    for name, session in sessions.items():
        if session.figures[0]["vectors"] != VECTORS:
            raise ReportError(f"{bench.cell} {name}: {session.figures[0]['vectors']:g} vectors, expected {VECTORS}")
    return {name: {**session.figures[0], **derive_folder(session.folder, bench.inputs, bench.cell, bench.kit)} for name, session in sessions.items()}


def report_text(results, command):
    """results maps each bench to its figures by corner."""
    lines = [
        "# Supply current of the MCML cells beside the kit's cells",
        "",
        "Each MCML cell runs on one bench with its nearest kit cell (`benches/CELL_supply.sp`): the same pseudo-random "
        f"sequence (seed 1, {VECTORS} vectors, one every 2 ns, one bit a vector for each input) drives two drivers of each "
        "cell's own kind on every input into a fan-out of four, and the supply current of the cell under test is read through "
        "its own VDD source. The MCML cells are the extracted cells on the extracted mcml_bias, and the kit's cells are its "
        "netlists. The mean of each vector is taken over a window that starts where the cell's own inputs cross their middles "
        "(`best_tail/supply.py`), so the charge of an edge falls in the vector that caused it. "
        "The figures are reported and not gated here; the ripple ratio and the mean step are spec rows of the sign-off.",
        "",
        f"Written by `{command}`.",
    ]
    for bench, figures in results.items():
        lines += [
            "",
            f"## {bench.cell} beside {bench.kit}",
            "",
            "| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |",
            "|---|---|---|---|---|---|",
        ]
        for corner, values in figures.items():
            lines.append(f"| {corner} | {bench.cell} | {values['i_mean_ua']:.2f} | {values['i_pp_ua']:.2f} | {values['ripple_raw_pct']:.1f} | {values['mean_step_pct']:.2f} |")
            lines.append(f"| {corner} | {bench.kit} | {values['kit_i_mean_ua']:.2f} | {values['kit_i_pp_ua']:.1f} | {values['kit_ripple_raw_pct']:.0f} | {values['kit_mean_step_pct']:.0f} |")
        lines += [
            "",
            f"| corner | peak-to-peak of {bench.cell} over that of {bench.kit} (dB) |",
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
        results = {bench: measure(args.extracted, args.folder, args.workers, bench) for bench in BENCHES}
    except (ReportError, BenchError, DeckError, SupplyError) as error:
        print(f"supply_report: {error}", file=sys.stderr)
        return 1
    args.out.write_text(report_text(results, command))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
