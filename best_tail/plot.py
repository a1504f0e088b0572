import argparse
import csv
import sys
from pathlib import Path


def read_rows(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def plot(tables, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for path, label in tables:
        rows = read_rows(path)
        pre = [(number(row["pre_delay_tt_ps"]), number(row["power_uw"])) for row in rows if row["stage"] == "transient"]
        front = [(number(row["pre_delay_tt_ps"]), number(row["power_uw"])) for row in rows if row["pre_front"] == "yes"]
        post = [(number(row["post_delay_tt_ps"]), number(row["power_uw"])) for row in rows if row["drawn"] == "yes" and number(row["post_delay_tt_ps"])]
        chosen = [(number(row["post_delay_tt_ps"]), number(row["power_uw"])) for row in rows if row["chosen"] == "yes"]
        for points, style in ((pre, dict(marker=".", color="0.7", label=f"{label} pre-layout")),
                              (front, dict(marker="o", facecolors="none", edgecolors="C0", label=f"{label} pre-layout front")),
                              (post, dict(marker="s", color="C1", label=f"{label} extracted")),
                              (chosen, dict(marker="*", s=150, color="C3", label=f"{label} chosen"))):
            points = [point for point in points if None not in point]
            if points:
                axes.scatter(*zip(*points), **style)
    axes.set_xlabel("FO4 delay at the typical corner (ps)")
    axes.set_ylabel("power, VDD x Iu (uW)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.plot")
    parser.add_argument("table", type=Path, nargs="+")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        plot([(path, "0.7 V" if path.stem.endswith("0v7") else "1.2 V") for path in args.table], args.out)
    except (OSError, KeyError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    size = args.out.stat().st_size
    print(f"wrote {args.out}, {size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
