#!/usr/bin/env python3
# ==============================================================================
# record_plots.py      generates doc/ber.png and doc/selectivity.png
# ==============================================================================

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc/records"


def read_rows(path):
    """Rows of a record table, its comment lines skipped; a missing or empty
    table stops the plot."""
    if not path.is_file():
        raise SystemExit(f"no record table {path}; run its make target first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def plot_ber(rows, path):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = [(float(row["prf_dbm"]), int(row["bits"]), float(row["ber"])) for row in rows
                  if row["corner"] == corner]
        measured = [(dbm, ber) for dbm, _, ber in points if ber > 0]
        clean = [(dbm, 1.0 / bits) for dbm, bits, ber in points if ber == 0]
        line, = axes.semilogy(*zip(*measured), "o-", label=f"{corner}")
        if clean:
            axes.semilogy(*zip(*clean), "v", color=line.get_color(), fillstyle="none",
                          label=f"{corner}, no error (below 1 in {points[0][1]})")
    axes.set_xlabel("Input power at the 50 ohm port (dBm)")
    axes.set_ylabel("Bit error rate")
    axes.set_title("Bit error rate at 2 Mb/s, model with fitted noise (make ber)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_ylim(5e-5, 20.0)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_selectivity(rows, path):
    offsets = [float(row["offset_mhz"]) for row in rows]
    levels = [float(row["level_dbm"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for side in (-1, 1):
        points = sorted((offset, level) for offset, level in zip(offsets, levels) if offset * side > 0)
        axes.plot(*zip(*points), "o-", color="C0", markersize=3)
    for index, edge in enumerate((-50, -5, 5, 50)):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8,
                     label="IF band of 5 to 50 MHz" if index == 0 else None)
    axes.legend(fontsize=8, loc="upper center")
    axes.set_xlabel("Second carrier's offset from the LO (MHz)")
    axes.set_ylabel("Level that makes a '0' read '1' (dBm)")
    axes.set_title("Selectivity at tt, model, -50 dBm wanted carrier (make selectivity)", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    plots = {"ber": plot_ber, "selectivity": plot_selectivity}
    names = sys.argv[1:] or list(plots)
    for name in names:
        if name not in plots:
            sys.exit(f"no plot called {name}; choose from {', '.join(plots)}")
        plots[name](read_rows(RECORDS / f"{name}.csv"), ROOT / f"doc/{name}.png")
        print(f"wrote doc/{name}.png")


if __name__ == "__main__":
    main()
