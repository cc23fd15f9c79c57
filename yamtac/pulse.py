"""Word-line pulse widths from the pulse bench (benches/pulse.sp).

The bench runs codes 0 to 15 in turn, one code window each, and writes the far
cell's word line, TRIG and VDD with ngspice's ``wrdata`` into ``pulse_wl.txt``
in its run folder. Window k starts at TRIG's k-th rising crossing of VDD/2 and
ends at the next one (the last ends with the file). In each window the word
line must rise through VDD/2 once and then fall through it once:

    width_k = t_fall_k - t_rise_k

Each crossing time is interpolated linearly between the two samples that
straddle the level:

    t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)

The typical width of code k is its nominal width, nominal_k = 120 + 60 k ps.
Its band is max(20% of nominal_k, 50 ps), and

    band_use_pct = 100 * max_k |width_k - nominal_k| / band_k
    min_step_ps  = min_k (width_(k+1) - width_k)     (negative if not monotonic)

Run as ``python3 -m yamtac.pulse`` with SIGNOFF_DIR set to the run folder (or
the folder as the first argument). It prints ``width_00_ps = ...`` to
``width_15_ps``, ``min_step_ps`` and ``band_use_pct``, and exits non-zero when
the file is missing or garbled or the waveform does not hold one pulse per
window.
"""

import math
import os
import sys

DATA_FILE = "pulse_wl.txt"
CODES = 16
NOMINAL_BASE_PS = 120.0
NOMINAL_STEP_PS = 60.0
BAND_SHARE = 0.20
BAND_FLOOR_PS = 50.0


class PulseDataError(ValueError):
    """The waveform file or the waveform in it is not what the bench writes."""


def nominal_ps(code):
    """Typical width of a code: 120 + 60 k ps."""
    return NOMINAL_BASE_PS + NOMINAL_STEP_PS * code


def band_ps(code):
    """Allowed distance from the typical width: 20% of it or 50 ps, whichever is larger."""
    return max(BAND_SHARE * nominal_ps(code), BAND_FLOOR_PS)


def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, interpolated linearly."""
    times = []
    for i in range(1, len(t)):
        v0, v1 = v[i - 1], v[i]
        if rising:
            crossed = v0 < level <= v1
        else:
            crossed = v0 > level >= v1
        if crossed:
            times.append(t[i - 1] + (level - v0) * (t[i] - t[i - 1]) / (v1 - v0))
    return times


def pulse_widths(t, wl, trig, level):
    """Width of the one word-line pulse in each TRIG window, in the time unit of t."""
    starts = crossings(t, trig, level, rising=True)
    if not starts:
        raise PulseDataError("TRIG never rises through %.3g" % level)
    rises = crossings(t, wl, level, rising=True)
    falls = crossings(t, wl, level, rising=False)
    early = [x for x in rises + falls if x < starts[0]]
    if early:
        raise PulseDataError("word line crosses %.3g at %.4g s, before the first TRIG" % (level, early[0]))
    widths = []
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else math.inf
        r = [x for x in rises if start <= x < end]
        f = [x for x in falls if start <= x < end]
        if len(r) != 1 or len(f) != 1:
            raise PulseDataError("window %d: %d rising and %d falling word-line crossings, expected one each"
                                 % (k, len(r), len(f)))
        if f[0] <= r[0]:
            raise PulseDataError("window %d: the word line falls before it rises" % k)
        widths.append(f[0] - r[0])
    return widths


def band_use_pct(widths_ps):
    """Worst code's distance from its typical width, as a share of its band, in percent."""
    return max(100.0 * abs(w - nominal_ps(k)) / band_ps(k) for k, w in enumerate(widths_ps))


def min_step_ps(widths_ps):
    """Smallest step of width from one code to the next (negative if not monotonic)."""
    if len(widths_ps) < 2:
        raise PulseDataError("a step needs at least two codes")
    return min(b - a for a, b in zip(widths_ps, widths_ps[1:]))


def read_wrdata(path):
    """Read ngspice wrdata columns (time value, once per vector) into (t, [vectors])."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise PulseDataError("cannot read %s: %s" % (path, e)) from e
    if len(lines) < 2:
        raise PulseDataError("%s holds %d rows, too few for a waveform" % (path, len(lines)))
    width = len(lines[0])
    if width < 2 or width % 2:
        raise PulseDataError("%s: %d columns, expected time and value pairs" % (path, width))
    t, vectors = [], [[] for _ in range(width // 2)]
    for n, row in enumerate(lines, 1):
        if len(row) != width:
            raise PulseDataError("%s line %d: %d columns, expected %d" % (path, n, len(row), width))
        try:
            x = [float(s) for s in row]
        except ValueError as e:
            raise PulseDataError("%s line %d: %s" % (path, n, e)) from e
        if not all(math.isfinite(a) for a in x):
            raise PulseDataError("%s line %d: a value that is not finite" % (path, n))
        if any(x[j] != x[0] for j in range(0, width, 2)):
            raise PulseDataError("%s line %d: the vectors' time columns differ" % (path, n))
        if t and x[0] <= t[-1]:
            raise PulseDataError("%s line %d: time does not increase" % (path, n))
        t.append(x[0])
        for j in range(width // 2):
            vectors[j].append(x[2 * j + 1])
    return t, vectors


def measure(path):
    """Widths in ps of every code from the bench's file: columns word line, TRIG, VDD."""
    t, vectors = read_wrdata(path)
    if len(vectors) != 3:
        raise PulseDataError("%s holds %d vectors, expected the word line, TRIG and VDD" % (path, len(vectors)))
    wl, trig, vdd = vectors
    supply = sum(vdd) / len(vdd)
    if not supply > 0:
        raise PulseDataError("%s: VDD is not positive" % path)
    widths = [w * 1e12 for w in pulse_widths(t, wl, trig, 0.5 * supply)]
    if len(widths) != CODES:
        raise PulseDataError("%s: %d code windows, expected %d" % (path, len(widths), CODES))
    return widths


def report(widths_ps):
    """The lines that the bench's post step prints."""
    lines = ["width_%02d_ps = %.1f" % (k, w) for k, w in enumerate(widths_ps)]
    lines.append("min_step_ps = %.2f" % min_step_ps(widths_ps))
    lines.append("band_use_pct = %.1f" % band_use_pct(widths_ps))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("yamtac.pulse: no run folder (set SIGNOFF_DIR or give it as an argument)", file=sys.stderr)
        return 2
    try:
        widths = measure(os.path.join(folder, DATA_FILE))
    except PulseDataError as e:
        print("yamtac.pulse: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(report(widths)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
