#!/usr/bin/env python3
"""Draws the datasheet's plots in doc/ from signoff runs.

Usage: plot_datasheet.py PLOT FOLDER [FOLDER ...] [--doc FOLDER], where each FOLDER is
the --out folder of a `signoff sim signoff/yamtac.toml` run, or build/signoff/yamtac after a
`signoff run signoff/yamtac.toml`:

  pulse RUN [RUN ...]            doc/pulse_widths.png, pulse bench runs at any corners
  critical RUN                   doc/critical_widths.png, a write_margin run with 30 samples at tt, fs_hot and
                                 ss_cold with --at temp=85
  failure MODEL_RUN [...]        doc/failure_rate.png, model bench runs (spec/model/CORNER/command.log)
  screen PULSE_RUN WEAK_RUN MODEL_RUN [...]
                                 doc/screen_resolution.png at tt, ss_cold and ff_hot, with the
                                 pulse bench's code widths and the weak_code bench's spot checks
  search RUN                     doc/search_waveform.png, a search bench run at tt
  energy RUN                     doc/energy_groups.png, an energy bench run at tt

The plots in doc/ were drawn from these runs (RUN = build/signoff/yamtac of `signoff run
signoff/yamtac.toml` in a clean clone of commit afef66e):
  pulse     RUN
  critical  RUN
  failure   RUN
  screen    RUN RUN RUN
  search    the --out folder of `signoff sim signoff/yamtac.toml search --corner tt --samples 0`
            in the same clone
  energy    RUN
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yamtac import model, screen  # noqa: E402
from yamtac.decks import BenchError  # noqa: E402

CODES = range(16)
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SIZE = (6, 4)
DPI = 100


class PlotError(RuntimeError):
    pass


def pyplot():
    """matplotlib on the Agg backend, imported only to draw, so the readers run without it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def ordered(corners):
    return sorted(corners, key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner))


def number(text, where):
    try:
        result = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(result):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return result


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def figures_of(text, where):
    """{name: value} of a bench's 'name = number' lines."""
    try:
        return model.read_figures(text)
    except BenchError as error:
        raise PlotError(f"{where}: {error}") from None


def bench_log(folder):
    """The bench's output in a run folder: run.log of a deck bench, command.log of a command bench."""
    for name in ("run.log", "command.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    raise PlotError(f"{folder}: no run.log or command.log")


def figure(path, names, where):
    """The figures named, each the last 'name = number' line of a log; a missing one fails."""
    text = read_text(path)
    values = []
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if not found:
            raise PlotError(f"{where}: no {name} in {path}")
        values.append(number(found[-1], f"{where} {name}"))
    return values


# Pulse bench

def pulse_widths(folder):
    """{corner: [width of each code in ps]} from a pulse run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    rows = list(csv.DictReader(read_text(path).splitlines()))
    found = {}
    for row in rows:
        name = row.get("row") or ""
        match = re.fullmatch(r"pulse_width_(\d\d)", name)
        if match:
            found.setdefault(row["where"], {})[int(match[1])] = number(row.get("value"), f"{path} {name}")
    if not found:
        raise PlotError(f"{path}: no pulse widths")
    widths = {}
    for corner, values in found.items():
        if sorted(values) != list(CODES):
            raise PlotError(f"{path}: {len(values)} of 16 codes at {corner}")
        widths[corner] = [values[code] for code in CODES]
    return widths


def pulse_corners(folders):
    corners = {}
    for folder in folders:
        corners |= pulse_widths(folder)
    return corners


def plot_pulse(folders, doc):
    corners = pulse_corners(folders)
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    nominal = [120 + 60 * k for k in CODES]
    band = [max(0.2 * n, 50) for n in nominal]
    axis.fill_between(CODES, [n - b for n, b in zip(nominal, band)], [n + b for n, b in zip(nominal, band)],
                      color="0.9", label="allowed band")
    axis.plot(CODES, nominal, "k--", linewidth=1, label="120 + 60k ps")
    for corner in ordered(corners):
        axis.plot(CODES, corners[corner], marker="o", markersize=3, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("width at the far cell's word-line pin (ps)")
    axis.set_title("Word-line pulse width, pulse bench, schematic")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return save(fig, doc, "pulse_widths.png", folders)


# Write margin bench

def write_margin_samples(folder):
    """{corner: [(tcrit_ps, default_ps) of each mismatch sample, by sample]} from a write_margin run."""
    base = Path(folder) / "spec" / "write_margin"
    found = {}
    for run in base.glob("*_sample_*"):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", run.name)
        if not match:
            raise PlotError(f"{run}: not a CORNER_sample_N folder")
        pair = figure(bench_log(run), ("tcrit_ps", "default_ps"), run.name)
        if not (pair[0] > 0 and pair[1] > 0):
            raise PlotError(f"{run.name}: widths {pair} are not positive")
        found.setdefault(match[1], {})[int(match[2])] = tuple(pair)
    if not found:
        raise PlotError(f"{base}: no CORNER_sample_N folders")
    return {corner: [samples[index] for index in sorted(samples)] for corner, samples in found.items()}


RATIO = 2.0


# corners of a run with an `at`, named as the datasheet names them
SHOWN_AS = {"ss_cold_temp_85": "ss, 85 C, 1.62 V"}


def plot_critical(folder, doc, corners=("tt", "fs_hot", "ss_cold_temp_85"), count=30):
    samples = write_margin_samples(folder)
    for corner in corners:
        if len(samples.get(corner, ())) != count:
            raise PlotError(f"{folder}: {len(samples.get(corner, ()))} samples at {corner}, not {count}")
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    top = 1.1 * max(default for corner in corners for _, default in samples[corner])
    axis.fill_between([0, top / RATIO], [0, top], [0, 0], color="0.92", label=f"ratio below {RATIO} (fails)")
    axis.plot([0, top / RATIO], [0, top], "k--", linewidth=1, label=f"code 10 width = {RATIO} x critical")
    for index, corner in enumerate(corners):
        tcrit = [pair[0] for pair in samples[corner]]
        default = [pair[1] for pair in samples[corner]]
        worst = min(d / t for t, d in samples[corner])
        axis.plot(tcrit, default, "o", markersize=3, color=f"C{index}",
                  label=f"{SHOWN_AS.get(corner, corner)}: {min(tcrit):.0f} to {max(tcrit):.0f} ps, worst ratio {worst:.2f}")
    axis.set_xlim(0, top / RATIO)
    axis.set_ylim(0, top)
    axis.set_xlabel("far cell's critical write width (ps)")
    axis.set_ylabel("code 10's applied width (ps)")
    axis.set_title(f"write_margin bench, {count} mismatch samples a corner, drawn cell", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    return save(fig, doc, "critical_widths.png", [folder])


# Model bench

def model_fits(folders):
    """{corner: (WriteModel, code 10's width in ps)} from model bench runs."""
    fits = {}
    for folder in folders:
        logs = sorted((Path(folder) / "spec" / "model").glob("*/command.log"))
        if not logs:
            raise PlotError(f"{folder}: no spec/model/CORNER/command.log")
        for log in logs:
            corner = log.parent.name
            figures = figures_of(read_text(log), f"model {corner}")
            try:
                fit = model.from_figures(figures)
            except BenchError as error:
                raise PlotError(f"{log}: {error}") from None
            if "default_ps" not in figures:
                raise PlotError(f"{log}: no default_ps")
            fits[corner] = (fit, figures["default_ps"])
    return fits


FLOOR = 1e-30


def failure_curve(fit, widths_ps, samples=5000):
    """Failure rate per cell at each width, None where it is below FLOOR.

    We draw 5000 importance samples a width, not the bench's 20000, to keep the plot to
    half a minute. At code 10 the rates come out within 8% of the bench's printed ones.
    """
    rates = []
    for width in widths_ps:
        rate, _ = model.failure_probability(fit, width, samples=samples)
        rates.append(rate if rate >= FLOOR else None)
    return rates


def plot_failure(folders, doc, points=36):
    fits = model_fits(folders)
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    top = max(default for _, default in fits.values())
    for index, corner in enumerate(ordered(fits)):
        fit, default = fits[corner]
        low = fit.nominal_ps * 1.02
        widths = [low * (top * 1.05 / low) ** (i / (points - 1)) for i in range(points)]
        rates = failure_curve(fit, widths)
        kept = [(w, r) for w, r in zip(widths, rates) if r is not None]
        color = f"C{index}"
        axis.plot([w for w, _ in kept], [r for _, r in kept], color=color, label=corner)
        axis.axvline(default, color=color, linestyle=":", linewidth=1)
    axis.axvline(math.nan, color="0.3", linestyle=":", linewidth=1, label="code 10 applied")
    axis.set_yscale("log")
    axis.set_ylim(FLOOR, 1.5)
    axis.set_xlabel("word-line pulse width (ps)")
    axis.set_ylabel("write failure rate per cell (below 1e-30 not drawn)")
    axis.set_title("Write failure rate per cell, model bench's fit", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="major")
    return save(fig, doc, "failure_rate.png", folders)


# Screen resolution

WEAK_DEVICE = "XMAX"
START_CODE = 15


def model_code(fit, sigma, widths_ps):
    """First failing code of a cell whose weak device is shifted by sigma, the slower write of the two."""
    shifts = {WEAK_DEVICE: sigma}
    critical = max(fit.cell_ps(shifts, True), fit.cell_ps(shifts, False))
    if not math.isfinite(critical):
        return START_CODE
    return screen.first_failing_code(critical, widths_ps, START_CODE)


def weak_checks(folder):
    """{corner: (nominal_tcrit_ps, weak_tcrit_ps)} from a weak_code run."""
    base = Path(folder) / "spec" / "weak_code"
    logs = [bench_log(corner) for corner in sorted(base.glob("*/"))]
    if not logs:
        raise PlotError(f"{base}: no corner folders")
    return {log.parent.name: tuple(figure(log, ("nominal_tcrit_ps", "weak_tcrit_ps"), f"weak_code {log.parent.name}"))
            for log in logs}


def plot_screen(pulse_folder, weak_folder, model_folders, doc, corners=("tt", "ss_cold", "ff_hot")):
    widths = pulse_widths(pulse_folder)
    checks = weak_checks(weak_folder)
    fits = model_fits(model_folders)
    for source, found in (("pulse", widths), ("weak_code", checks), ("model", fits)):
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise PlotError(f"the {source} runs hold no {', '.join(missing)}")
    sigmas = [i * 0.05 for i in range(121)]
    highest = 3
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        codes = [model_code(fits[corner][0], sigma, widths[corner]) for sigma in sigmas]
        highest = max(highest, *codes)
        # wider lines below, so that corners on the same code stay visible
        axis.step(sigmas, codes, where="post", color=color, linewidth=1.2 + 1.4 * (len(corners) - 1 - index),
                  label=f"{corner}, model")
        spots = [screen.first_failing_code(ps, widths[corner], START_CODE) for ps in checks[corner]]
        axis.plot([0, 4], spots, "o", color=color, markerfacecolor="none", markersize=7)
    axis.plot([], [], "o", color="0.3", markerfacecolor="none", label="transistors (weak_code)")
    axis.set_xlabel(f"{WEAK_DEVICE} threshold raised (sigma)")
    axis.set_ylabel("first failing code (-1: none)")
    axis.set_yticks(range(-1, highest + 2))
    axis.set_ylim(-1.5, highest + 1.5)
    axis.set_title("Screen's first failing code from start code 15, pulse bench widths", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return save(fig, doc, "screen_resolution.png", [pulse_folder, weak_folder, *model_folders])


# Search bench

WAVES = ("pre_b", "sld0", "slf0", "ml_15", "vref", "sae", "match15")
WAVE_FILE = "search_waves.txt"


def waves_folder(folder):
    corners = sorted(Path(folder).glob("spec/search/*/"))
    if len(corners) != 1:
        raise PlotError(f"{folder}: {len(corners)} search runs, not one")
    return corners[0]


def search_waves(folder):
    """{vector: (time in s, value in V)} from the search bench's wrdata file."""
    paths = [waves_folder(folder) / WAVE_FILE]
    columns = [[] for _ in range(2 * len(WAVES))]
    for index, line in enumerate(read_text(paths[0]).splitlines(), 1):
        words = line.split()
        if len(words) != len(columns):
            raise PlotError(f"{paths[0]} line {index}: {len(words)} columns, not {len(columns)}")
        for column, word in zip(columns, words):
            column.append(number(word, f"{paths[0]} line {index}"))
    if len(columns[0]) < 100:
        raise PlotError(f"{paths[0]}: {len(columns[0])} time points")
    waves = {}
    for index, name in enumerate(WAVES):
        time, wave = columns[2 * index], columns[2 * index + 1]
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise PlotError(f"{paths[0]}: the time of {name} does not rise")
        waves[name] = (time, wave)
    return waves


def plot_search(folder, doc, start=7e-9, stop=16.3e-9):
    waves = search_waves(folder)
    search_time, = figure(bench_log(waves_folder(folder)), ("search_time_ns",), "search")
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    styles = {"pre_b": ("PRE_B", "0.6", "-"), "sld0": ("search line, driver end", "C2", "-"),
              "slf0": ("search line at row 15", "C2", "--"),
              "ml_15": ("matchline, row 15", "C0", "-"), "vref": ("VREF", "C0", ":"),
              "sae": ("SAE_ML", "C3", "-"), "match15": ("MATCH[15]", "k", "-")}
    for name in WAVES:
        label, color, line = styles[name]
        time, wave = waves[name]
        kept = [(t * 1e9, v) for t, v in zip(time, wave) if start <= t <= stop]
        axis.plot([t for t, _ in kept], [v for _, v in kept], color=color, linestyle=line, linewidth=1.2, label=label)
    edge = crossing(*waves["sld0"], 0.5 * max(waves["sld0"][1]), start)
    axis.annotate("", xy=(edge * 1e9 + search_time, 0.5), xytext=(edge * 1e9, 0.5),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axis.text(edge * 1e9 + 0.5 * search_time, 0.54, f"{search_time:.2f} ns", ha="center", fontsize=8)
    axis.text(8.0, 1.9, "search 2: every row misses by one bit", fontsize=8)
    axis.text(12.7, 1.9, "search 3: every row matches", fontsize=8)
    axis.set_ylim(-0.1, 2.05)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    title = f"Search at tt, search bench (ml8 extracted), search time {search_time:.2f} ns"
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, loc="center", bbox_to_anchor=(0.45, 0.45))
    axis.grid(alpha=0.3)
    return save(fig, doc, "search_waveform.png", [folder])


def crossing(time, wave, level, after):
    """First rising crossing of level after the time given, interpolated."""
    for index in range(1, len(time)):
        if time[index] > after and wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise PlotError(f"no rising crossing of {level:.3f} V after {after * 1e9:.2f} ns")


# Energy bench

GROUPS = (("search_lines_pj", "search lines"), ("matchlines_pj", "matchlines"), ("sense_amps_pj", "sense amplifiers"),
          ("replica_pj", "replica"), ("vref_pj", "VREF"), ("pulse_gen_pj", "pulse generator"),
          ("control_pj", "control"), ("wordline_drivers_pj", "word-line drivers"), ("columns_pj", "columns"),
          ("array_pj", "array"))


def energy_groups(folder):
    """[(group, pJ)] and the total from an energy run at one corner."""
    corners = sorted((Path(folder) / "spec" / "energy").glob("*/"))
    if len(corners) != 1:
        raise PlotError(f"{folder}: {len(corners)} energy runs, not one")
    logs = [bench_log(corners[0])]
    names = [name for name, _ in GROUPS] + ["search_energy_pj"]
    values = figure(logs[0], names, f"energy {logs[0].parent.name}")
    return [(label, value) for (_, label), value in zip(GROUPS, values)], values[-1], logs[0].parent.name


def plot_energy(folder, doc):
    groups, total, corner = energy_groups(folder)
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    labels = [label for label, _ in groups][::-1]
    values = [value for _, value in groups][::-1]
    axis.barh(labels, values, color="C0")
    for position, value in enumerate(values):
        axis.text(value + 0.05, position, f"{value:.2f}" if value >= 0.1 else f"{value:.2g}", va="center", fontsize=8)
    axis.set_xlim(0, max(values) * 1.2)
    axis.set_xlabel("energy in one search cycle, energy bench (pJ)")
    axis.set_title(f"Search energy at {corner} by group: {total:.2f} pJ in all (limit 12)", fontsize=10)
    axis.grid(alpha=0.3, axis="x")
    return save(fig, doc, "energy_groups.png", [folder])


def save(fig, doc, name, folders):
    fig.tight_layout()
    path = Path(doc) / name
    runs = " ".join(str(folder) for folder in folders)
    fig.savefig(path, metadata={"Description": f"Generated by scripts/plot_datasheet.py from the signoff runs {runs}"})
    pyplot().close(fig)
    return path


def main(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from signoff runs.")
    parser.add_argument("plot", choices=("pulse", "critical", "failure", "screen", "search", "energy"))
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    one = {"critical": plot_critical, "search": plot_search, "energy": plot_energy}
    if args.plot in one and len(args.folders) != 1:
        parser.error(f"{args.plot} takes one run folder")
    if args.plot == "screen" and len(args.folders) < 3:
        parser.error("screen takes a pulse run, a weak_code run and model runs")
    try:
        if args.plot in one:
            path = one[args.plot](args.folders[0], args.doc)
        elif args.plot == "pulse":
            path = plot_pulse(args.folders, args.doc)
        elif args.plot == "failure":
            path = plot_failure(args.folders, args.doc)
        else:
            path = plot_screen(args.folders[0], args.folders[1], args.folders[2:], args.doc)
    except (PlotError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
