"""yamtac.pulse against waveforms with known answers (written by the tests into a tmp folder)."""

import os
import subprocess
import sys

import pytest

from yamtac import pulse

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
STEP = 1e-12          # 1 ps samples
EDGE = 40e-12         # 0-100% edge of the synthetic pulses


def trapezoid(t, t_start, width, edge=EDGE, high=VDD):
    """A pulse whose 50% crossings are exactly `width` apart, starting its rise at t_start."""
    rise_mid = t_start + edge / 2
    fall_mid = rise_mid + width
    if t <= t_start or t >= fall_mid + edge / 2:
        return 0.0
    if t < t_start + edge:
        return high * (t - t_start) / edge
    if t <= fall_mid - edge / 2:
        return high
    return high * (fall_mid + edge / 2 - t) / edge


def bench_waveform(widths_ps, window=2e-9, lead=0.3e-9):
    """Time, word line, TRIG and VDD as the bench writes them: one window per code."""
    n = int(round(len(widths_ps) * window / STEP)) + 1
    t = [i * STEP for i in range(n)]
    wl, trig = [], []
    for x in t:
        k = min(int(x / window), len(widths_ps) - 1)
        t0 = k * window
        trig.append(trapezoid(x, t0 + 0.1e-9, window * 0.6))
        wl.append(trapezoid(x, t0 + lead, widths_ps[k] * 1e-12))
    return t, wl, trig, [VDD] * n


def write_wrdata(path, t, *vectors):
    with open(path, "w") as f:
        for i, x in enumerate(t):
            f.write(" ".join(" %.10e %.10e" % (x, v[i]) for v in vectors) + "\n")


NOMINAL = [120 + 60 * k for k in range(16)]


def test_crossing_interpolates_linearly():
    assert pulse.crossings([0, 1, 2], [0, 1, 2], 0.25, rising=True) == [0.25]
    assert pulse.crossings([0, 1, 2], [2, 1, 0], 1.5, rising=False) == [0.5]
    assert pulse.crossings([0, 1, 2], [0, 1, 2], 0.25, rising=False) == []


def test_trapezoid_of_300ps_reads_300():
    t = [i * STEP for i in range(2001)]
    trig = [trapezoid(x, 0.05e-9, 1.5e-9) for x in t]
    wl = [trapezoid(x, 0.3e-9, 300e-12) for x in t]
    (w,) = pulse.pulse_widths(t, wl, trig, VDD / 2)
    assert w * 1e12 == pytest.approx(300.0, abs=1.0)


def test_slow_edges_do_not_change_the_width():
    t = [i * STEP for i in range(3001)]
    trig = [trapezoid(x, 0.05e-9, 2.5e-9) for x in t]
    wl = [trapezoid(x, 0.3e-9, 300e-12, edge=157e-12) for x in t]
    (w,) = pulse.pulse_widths(t, wl, trig, VDD / 2)
    assert w * 1e12 == pytest.approx(300.0, abs=1.0)


def test_negative_pulse_is_rejected():
    t = [i * STEP for i in range(2001)]
    trig = [trapezoid(x, 0.05e-9, 1.5e-9) for x in t]
    wl = [VDD - trapezoid(x, 0.3e-9, 300e-12) for x in t]   # high, dips low: falls before it rises
    with pytest.raises(pulse.PulseDataError):
        pulse.pulse_widths(t, wl, trig, VDD / 2)


def test_second_pulse_in_a_window_is_rejected():
    t = [i * STEP for i in range(2001)]
    trig = [trapezoid(x, 0.05e-9, 1.5e-9) for x in t]
    wl = [trapezoid(x, 0.3e-9, 200e-12) + trapezoid(x, 1.0e-9, 100e-12) for x in t]
    with pytest.raises(pulse.PulseDataError):
        pulse.pulse_widths(t, wl, trig, VDD / 2)


def test_sixteen_codes_read_back_in_order(tmp_path):
    widths = [100 + 61 * k + (k % 3) for k in range(16)]
    write_wrdata(tmp_path / pulse.DATA_FILE, *bench_waveform(widths))
    got = pulse.measure(str(tmp_path / pulse.DATA_FILE))
    assert got == pytest.approx(widths, abs=1.0)


def test_band_use_of_nominal_widths_is_zero():
    assert pulse.band_use_pct(NOMINAL) == pytest.approx(0.0)


@pytest.mark.parametrize("worst", [0, 15])
def test_band_use_picks_the_worst_code_first_or_last(worst):
    w = list(NOMINAL)
    w[worst] += 40 if worst == 0 else -102      # code 0: 40 of 50 ps; code 15: 102 of 204 ps
    w[7] += 30                                   # 30 of 108 ps, smaller
    expected = 80.0 if worst == 0 else 50.0
    assert pulse.band_use_pct(w) == pytest.approx(expected)


def test_band_uses_50ps_floor_and_20pct_above_it():
    assert pulse.band_ps(0) == 50.0
    assert pulse.band_ps(10) == pytest.approx(144.0)
    w = list(NOMINAL)
    w[10] -= 144
    assert pulse.band_use_pct(w) == pytest.approx(100.0)


@pytest.mark.parametrize("where", [0, 14])
def test_min_step_picks_the_smallest_first_or_last(where):
    w = list(NOMINAL)
    w[where + 1] = w[where] + 5                  # a 5 ps step at the start or the end
    if where == 0:
        w[6] = w[5] + 20
    else:
        w[3] = w[2] + 20
    assert pulse.min_step_ps(w) == pytest.approx(5.0)


def test_min_step_is_negative_when_not_monotonic():
    w = list(NOMINAL)
    w[8] = w[7] - 12
    assert pulse.min_step_ps(w) == pytest.approx(-12.0)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "yamtac.pulse"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_every_figure(tmp_path):
    write_wrdata(tmp_path / pulse.DATA_FILE, *bench_waveform(NOMINAL))
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert set(figures) == {"width_%02d_ps" % k for k in range(16)} | {"min_step_ps", "band_use_pct"}
    assert float(figures["width_10_ps"]) == pytest.approx(720.0, abs=1.0)
    assert float(figures["min_step_ps"]) == pytest.approx(60.0, abs=1.0)
    assert float(figures["band_use_pct"]) < 2.0


def test_post_fails_on_a_missing_file(tmp_path):
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "width_" not in r.stdout


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 0 0 1.8\n1e-12 0 1e-12 0.1 1e-12 nan\n",
    "0 0 0 0 0 1.8\n1e-12 x 1e-12 0 1e-12 1.8\n",
    "0 0 0 0 0 1.8\n1e-12 0 1e-12 0\n",
])
def test_post_fails_on_a_garbled_file(tmp_path, text):
    (tmp_path / pulse.DATA_FILE).write_text(text)
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "width_" not in r.stdout


def test_post_fails_on_fewer_than_sixteen_windows(tmp_path):
    write_wrdata(tmp_path / pulse.DATA_FILE, *bench_waveform(NOMINAL[:15]))
    assert run_post(tmp_path).returncode != 0
