#!/usr/bin/env python3
"""Draws doc/pulse_widths.png from the pulse bench's runs.

Usage: plot_datasheet.py RUN_FOLDER [RUN_FOLDER ...], each the --out folder of
`signoff sim signoff/yamtac.toml pulse --corner CORNER`, whose spec/values.csv holds
the widths of that corner.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = range(16)


def widths(folder):
    rows = list(csv.DictReader(open(Path(folder) / "spec" / "values.csv")))
    found = {}
    for row in rows:
        if row["row"].startswith("pulse_width_"):
            found.setdefault(row["where"], {})[int(row["row"][-2:])] = float(row["value"])
    if not found:
        raise SystemExit(f"{folder}: no pulse widths in spec/values.csv")
    return found


def main(folders):
    corners = {}
    for folder in folders:
        corners |= widths(folder)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    nominal = [120 + 60 * k for k in CODES]
    band = [max(0.2 * n, 50) for n in nominal]
    axis.fill_between(CODES, [n - b for n, b in zip(nominal, band)], [n + b for n, b in zip(nominal, band)],
                      color="0.9", label="allowed band")
    axis.plot(CODES, nominal, "k--", linewidth=1, label="120 + 60k ps")
    for corner, values in sorted(corners.items()):
        if sorted(values) != list(CODES):
            raise SystemExit(f"{corner}: {len(values)} of 16 codes")
        axis.plot(CODES, [values[k] for k in CODES], marker="o", markersize=3, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("width at the far cell's word-line pin (ps)")
    axis.set_title("Word-line pulse width, pulse bench, schematic")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).resolve().parent.parent / "doc" / "pulse_widths.png")


if __name__ == "__main__":
    main(sys.argv[1:])
