#!/usr/bin/env python3
"""Prints the sensitivity run's critical widths as a Markdown table, one column per corner."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
DEVICES = ["xmpx", "xmpxb", "xmnx", "xmnxb", "xmax", "xmaxb"]


def figures(text):
    """Figures of the 'sensitivity CORNER: name=value, ...' line that signoff sim prints."""
    match = re.search(r"(?m)^sensitivity \S+: (.*)$", text)
    if not match:
        raise ValueError("no sensitivity line")
    return {name: float(number) for name, number in re.findall(r"(\w+)=([-+0-9.eE]+)", match[1])}


def main(folder):
    results = {corner: figures((folder / f"{corner}.log").read_text()) for corner in CORNERS}
    print("| Shift | Write | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    rows = [("none", "nominal")] + [(f"{d} {s}", f"{d}_{s}") for d in DEVICES for s in ("weak", "strong")]
    for label, key in rows:
        for write in ("one", "zero"):
            cells = [f"{results[c][f'{key}_{write}_ps']:.1f}" for c in CORNERS]
            print(f"| {label} | {write} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
