import argparse
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from best_tail.bench import read_corners
from best_tail.netlist import NetlistError, spice_text

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mcml_bias_bench.py"
COLUMNS = ("replica_swing", "phase_margin_deg_one", "phase_margin_deg_4pf", "settle_power_up_ns", "settle_step_ns",
           "vrfp_locked_low", "vrfp_locked_high", "vrfp_margin_mv")


def study_root(folder, unit, sizing):
    """A copy of cells/ with the unit and the bias sizing given, and both schematics written for them."""
    shutil.copytree(ROOT / "cells", folder / "cells")
    shutil.copy(unit, folder / "cells" / "unit.toml")
    shutil.copy(sizing, folder / "cells" / "mcml_bias" / "sizing.toml")
    buffer_sizing = folder / "cells" / "mcml_buf_x1" / "sizing.toml"
    pair = [line for line in Path(sizing).read_text().split("\n\n") if line.startswith("[pair]")]
    buffer_sizing.write_text("drive = 1\n\n" + pair[0].strip() + "\n")
    for cell in ("mcml_bias", "mcml_buf_x1"):
        (folder / "cells" / cell / f"{cell}.spice").write_text(spice_text(folder, cell, "jinja2"))
    return folder


def run_corner(root, corner, folder):
    folder.mkdir(parents=True)
    header = folder / "header.sp"
    header.write_text("\n".join(corner.header()) + "\n")
    command = [sys.executable, str(BENCH), "--root", str(root), "--header", str(header), "--dir", str(folder / "run"),
               "--netlist", str(root / "cells" / "mcml_bias" / "mcml_bias.spice"), "--vref", str(corner.params["vref"])]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{corner.name}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values[name] = float(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/mcml_bias_study.py")
    parser.add_argument("--unit", type=Path, required=True)
    parser.add_argument("--sizing", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    corners = read_corners(ROOT / "signoff" / "mcml.limits.toml")
    with tempfile.TemporaryDirectory() as scratch:
        try:
            root = study_root(Path(scratch), args.unit, args.sizing)
        except (NetlistError, OSError) as error:
            raise SystemExit(f"cannot write the schematics: {error}")
        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda corner: run_corner(root, corner, Path(scratch) / "runs" / corner.name), corners))
    print("| figure | " + " | ".join(corner.name for corner in corners) + " |")
    print("|---|" + "---|" * len(corners))
    for column in COLUMNS:
        print(f"| {column} | " + " | ".join(f"{values[column]:.4g}" if column in values else "none" for values in results) + " |")


if __name__ == "__main__":
    main()
