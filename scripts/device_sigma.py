#!/usr/bin/env python3
"""Threshold sigma of the cell's device sizes from the kit's mismatch model, by a short Monte Carlo run."""

import argparse
import os
import re
import statistics
import subprocess
from pathlib import Path

KIT = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined"
HEADER = f"""* device sigma at tt, 1.8 V, 27 C, with the kit's mismatch switched on
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.option seed={{seed}}
.temp 27
"""

# pull-up, pull-down and access sizes, present and trial
SIZES = [("nfet", 1.2, 0.15), ("nfet", 0.7, 0.15), ("nfet", 0.42, 0.15), ("nfet", 0.42, 0.2), ("nfet", 0.42, 0.25),
         ("nfet", 0.55, 0.15), ("nfet", 0.84, 0.15), ("nfet", 1.0, 0.15),
         ("pfet", 0.42, 0.3), ("pfet", 0.42, 0.15), ("pfet", 0.55, 0.15), ("pfet", 0.7, 0.15), ("pfet", 0.75, 0.15),
         ("pfet", 0.84, 0.15),
         ("pfet", 1.0, 0.15)]


def deck(kind, width, length, count, seed):
    """Diode-connected devices at a constant current of 0.1 uA per square; the spread of VGS is the threshold's."""
    current = 0.1e-6 * width / length
    lines = [HEADER.replace("{seed}", str(seed))]
    for index in range(count):
        if kind == "nfet":
            lines.append(f"i{index} 0 g{index} {current:.4e}")
            lines.append(f"x{index} g{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} "
                         f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.3f} ps={2 * (width + 0.29):.3f}")
        else:
            lines.append(f"i{index} g{index} 0 {current:.4e}")
            lines.append(f"x{index} g{index} g{index} 0 0 sky130_fd_pr__pfet_01v8 w={width} l={length} "
                         f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.3f} ps={2 * (width + 0.29):.3f}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(g{index})" for index in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/device_sigma")
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    # signoff runs ngspice in its hs compatibility mode, which changes the mismatch draw
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    print("| Device | W (um) | L (um) | Pelgrom (mV) | Sigma from the model (mV) | Factor |")
    print("|---|---|---|---|---|---|")
    for kind, width, length in SIZES:
        name = f"{kind}_{width}_{length}"
        (folder / f"{name}.sp").write_text(deck(kind, width, length, args.count, args.seed))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        if "Compatibility modes selected: hs" not in done.stdout + done.stderr:
            raise SystemExit(f"{name}: ngspice did not run in hs compatibility mode")
        values = [float(v) for v in re.findall(r"(?m)^v\(g\d+\)\s*=\s*(\S+)", done.stdout)]
        if done.returncode != 0 or len(values) != args.count:
            raise SystemExit(f"{name}: ngspice gave {len(values)} of {args.count} values")
        sigma = statistics.stdev(values) * 1e3
        pelgrom = (3.356 if kind == "nfet" else 5.856) / (width * length) ** 0.5
        print(f"| {kind}_01v8 | {width} | {length} | {pelgrom:.1f} | {sigma:.1f} | {sigma / pelgrom:.2f} |")


if __name__ == "__main__":
    main()
