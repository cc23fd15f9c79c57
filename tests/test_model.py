import math
from pathlib import Path

import pytest

from yamtac.decks import BenchError
from yamtac.model import (ROLES, Point, WriteModel, error_pct, failure_probability, fit, frame, from_figures,
                          parse_points, point_table, read_figures, trip_inverter, write_directions)

CASES = Path(__file__).parent / "cases"


def normal_tail(beta):
    return 0.5 * math.erfc(beta / math.sqrt(2))


def linear_model(slope_ps=10.0, nominal_ps=100.0):
    linear = {role: float(role == "access") for role in ROLES}
    return WriteModel(nominal_ps, None, None, None, slope_ps, linear, {role: 0.0 for role in ROLES}, 1.0)


def pole_model():
    linear = {"access": 1.0, "access_b": 0.3, "pull_up": -0.15, "pull_up_b": 0.05, "pull_down": 0.0,
              "pull_down_b": -0.12}
    quadratic = {role: 0.0 for role in ROLES}
    quadratic["access_b"] = 0.08
    return WriteModel(None, 40.0, 7.0, 770.0, None, linear, quadratic, 0.97)


# frames and writes

def test_falling_node_access_device():
    assert frame("x", "fall")["access"] == "XMAX"
    assert frame("x", "rise")["access"] == "XMAXB"
    assert frame("y", "fall")["pull_up_b"] == "XMPYB"
    assert frame("y", "rise")["pull_down"] == "XMNYB"


def test_a_one_raises_x_and_lowers_y():
    assert write_directions(True) == (("x", "rise"), ("y", "fall"))
    assert write_directions(False) == (("x", "fall"), ("y", "rise"))


def test_cell_width_is_the_slower_half():
    model = linear_model()
    # X falls in a write of zero, through MAX; Y rises through MAYB
    assert model.cell_ps({"XMAX": 2.0}, False) == pytest.approx(120.0)
    assert model.cell_ps({"XMAYB": 3.0, "XMAX": 2.0}, False) == pytest.approx(130.0)
    assert model.cell_ps({"XMAX": 2.0}, True) == pytest.approx(100.0)


# fit

def synthetic_widths(model, step=2.0):
    nominal = model.fall_from_margin(0.0)
    shifted = {}
    for index, role in enumerate(ROLES):
        pair = []
        for sign in (1, -1):
            shifts = [0.0] * len(ROLES)
            shifts[index] = sign * step
            pair.append(model.fall_from_margin(model.margin(shifts)))
        shifted[role] = tuple(pair)
    return nominal, shifted


def test_fit_recovers_a_pole_and_its_sensitivities():
    truth = pole_model()
    nominal, shifted = synthetic_widths(truth)
    model = fit(nominal, shifted, 0.97 * nominal)
    assert model.t0_ps == pytest.approx(40.0, abs=1e-6)
    assert model.pole == pytest.approx(7.0, rel=1e-9)
    assert model.scale_ps == pytest.approx(770.0, rel=1e-9)
    for role in ROLES:
        assert model.linear[role] == pytest.approx(truth.linear[role], abs=1e-9)
    assert model.quadratic["access_b"] == pytest.approx(0.08, rel=1e-6)
    assert model.rise_ratio == pytest.approx(0.97)
    assert model.half_ps({"XMAX": 4.0}, "x", "fall") == pytest.approx(truth.half_ps({"XMAX": 4.0}, "x", "fall"))


def test_curvature_below_resolution_is_not_fitted():
    truth = pole_model()
    truth.quadratic["access_b"] = 0.001
    nominal, shifted = synthetic_widths(truth)
    assert fit(nominal, shifted, nominal).quadratic["access_b"] == 0.0


def test_a_straight_access_line_gives_the_linear_form():
    nominal, shifted = synthetic_widths(linear_model(slope_ps=7.0))
    model = fit(nominal, shifted, nominal)
    assert model.pole is None
    assert model.slope_ps == pytest.approx(7.0)
    assert model.half_ps({"XMAX": -3.0}, "x", "fall") == pytest.approx(79.0)


def test_fit_refuses_widths_that_fall_with_the_access_threshold():
    nominal, shifted = synthetic_widths(pole_model())
    plus, minus = shifted["access"]
    shifted["access"] = (minus, plus)
    with pytest.raises(ValueError):
        fit(nominal, shifted, nominal)


def test_fit_refuses_a_missing_role_and_a_bad_width():
    nominal, shifted = synthetic_widths(pole_model())
    with pytest.raises(ValueError):
        fit(nominal, {role: shifted[role] for role in ROLES[:-1]}, nominal)
    shifted["pull_up"] = (float("nan"), shifted["pull_up"][1])
    with pytest.raises(ValueError):
        fit(nominal, shifted, nominal)


# failure rate

def test_linear_model_has_the_known_tail():
    # each of the four halves fails past 4 sigma on its own access device, and they are independent
    model = linear_model()
    probability, beta = failure_probability(model, 140.0, samples=20000, seed=3)
    expected = 1 - (1 - normal_tail(4.0)) ** 4
    assert beta == pytest.approx(4.0, rel=1e-6)
    assert probability == pytest.approx(expected, rel=0.05)


def test_failure_rate_falls_with_pulse_width():
    model = pole_model()
    short, _ = failure_probability(model, 200.0, samples=4000)
    long, _ = failure_probability(model, 300.0, samples=4000)
    assert short > 10 * long > 0


def test_width_under_the_floor_always_fails():
    assert failure_probability(pole_model(), 30.0)[0] == 1.0


# held-out error

def test_worst_error_in_either_order():
    assert error_pct([110.0, 100.0], [100.0, 100.0]) == pytest.approx(10.0)
    assert error_pct([100.0, 110.0], [100.0, 100.0]) == pytest.approx(10.0)
    assert error_pct([90.0, 101.0], [100.0, 100.0]) == pytest.approx(10.0)


def test_error_needs_paired_positive_widths():
    with pytest.raises(ValueError):
        error_pct([100.0], [100.0, 100.0])
    with pytest.raises(ValueError):
        error_pct([100.0], [-1.0])
    with pytest.raises(ValueError):
        error_pct([], [])


# deck table and output

def test_point_table_keeps_negative_entries_apart():
    points = [Point({"XMAX": -2.0}, False, "x", 100.0), Point({"XMAX": 2.0}, True, "both", 120.0)]
    table, order = point_table(points, 200.0)
    assert order == [0, 1]
    line = next(line for line in table.split("\n") if line.startswith("compose shift_xmax "))
    assert line == "compose shift_xmax values (-0.11460) (0.11460)"


def test_writes_of_zero_come_first():
    points = [Point({}, True, "x", 100.0), Point({}, False, "x", 100.0)]
    assert point_table(points, 200.0)[1] == [1, 0]


def test_unknown_device_is_refused():
    with pytest.raises(BenchError):
        Point({"XMQX": 1.0}, False, "x", 100.0)


LOG = """table_length 32
point 0 pass_ps 108.1 fail_ps 106.4 trials 4 lag_ps 231.0
point 1 pass_ps 122.3 fail_ps 120.9 trials 7 lag_ps 228.5
"""


def test_points_are_read_in_order():
    assert parse_points(LOG, 2) == ([107.25, 121.6], [231.0, 228.5])


def test_a_missing_point_fails():
    with pytest.raises(BenchError):
        parse_points(LOG.replace("point 1 pass_ps 122.3 fail_ps 120.9 trials 7 lag_ps 228.5\n", ""), 2)


def test_a_garbled_point_fails():
    with pytest.raises(BenchError):
        parse_points(LOG.replace("122.3", "12x.3"), 2)


def test_a_joined_table_fails():
    with pytest.raises(BenchError):
        parse_points(LOG.replace("table_length 32", "table_length 31"), 2)


def test_a_point_that_never_wrote_fails():
    with pytest.raises(BenchError):
        parse_points(LOG.replace("pass_ps 122.3", "pass_ps -1"), 2)


def test_a_point_that_never_failed_fails():
    with pytest.raises(BenchError):
        parse_points(LOG.replace("fail_ps 120.9", "fail_ps -1"), 2)


def printed(model):
    lines = [f"nominal_fall_ps = {model.nominal_ps}", f"rise_ratio = {model.rise_ratio}",
             f"t0_ps = {model.t0_ps}", f"pole_sigma = {model.pole}", f"scale_ps = {model.scale_ps}"]
    lines += [f"a_{role} = {model.linear[role]}" for role in ROLES]
    lines += [f"b_{role} = {model.quadratic[role]}" for role in ROLES if model.quadratic[role]]
    return "\n".join(lines) + "\n"


def test_printed_model_reads_back():
    truth = pole_model()
    truth.nominal_ps = truth.fall_from_margin(0.0)
    model = from_figures(read_figures(printed(truth)))
    shifts = {"XMAX": 3.0, "XMAXB": -1.0}
    assert model.cell_ps(shifts, False) == pytest.approx(truth.cell_ps(shifts, False))
    assert model.quadratic["access_b"] == pytest.approx(0.08)


def test_printed_model_with_a_missing_figure_fails():
    truth = pole_model()
    truth.nominal_ps = 100.0
    with pytest.raises(BenchError):
        from_figures(read_figures(printed(truth).replace("pole_sigma", "pole")))


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        read_figures("t0_ps = 1.2.3\n")


def test_trip_inverter_ties_the_storage_terminal_of_an_extracted_cell():
    text = (CASES / "tcam_cell_extracted.spice").read_text()
    lines = trip_inverter(text).split("\n")
    assert lines[0] == ".subckt trip_inverter TRIP VDD VSS"
    # X3 is MPX with its source listed first and X2 is MNX, so TRIP replaces x in either place
    assert "X3 VDD gate_xmpx TRIP VDD sky130_fd_pr__pfet_01v8" in lines[2]
    assert "X2 VSS gate_xmnx TRIP VSS sky130_fd_pr__nfet_01v8" in lines[4]
    assert lines[1] == "vxmpx gate_xmpx TRIP dc 0.00000"
    assert lines[3] == "vxmnx TRIP gate_xmnx dc 0.00000"
