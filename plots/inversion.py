import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    if not path.exists():
        sys.exit(f"{path}: no such table; run bin/alcorn inversions first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def curves(rows, output):
    arcs = sorted({(row["cell"], row["arc"]) for row in rows})
    figure, axes = plt.subplots(1, len(arcs), figsize=(5 * len(arcs), 4), squeeze=False)
    for axis, (cell, arc) in zip(axes[0], arcs):
        chosen = [row for row in rows if (row["cell"], row["arc"]) == (cell, arc)]
        for supply in sorted({row["supply"] for row in chosen}, key=float):
            points = sorted((float(row["temperature"]), 1000 * float(row["delay"]))
                            for row in chosen if row["supply"] == supply)
            axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=f"{supply} V")
        axis.set_title(f"{cell} {arc}, typ")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("delay (ps)")
        axis.set_yscale("log")
        axis.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def supplies(rows, output):
    processes = ["typ", "slow", "fast"]
    figure, axis = plt.subplots(figsize=(9, 4))
    for offset, process in enumerate(processes):
        chosen = [row for row in rows if row["process"] == process]
        values = [(float(row["low"]) + float(row["high"])) / 2 for row in chosen]
        axis.scatter(values, [offset] * len(values), label=process)
    axis.set_yticks(range(len(processes)), processes)
    axis.set_xlabel("supply where d(delay)/dT changes sign (V), one mark per arc and edge")
    axis.set_xlim(0.8, 1.65)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    build = Path("build/inversion")
    curves(read(build / "curves.csv"), "reports/inversion-curves.png")
    supplies(read(build / "supplies.csv"), "reports/inversion-supplies.png")


if __name__ == "__main__":
    main()
