import math

import pytest

from yamtac.screen import (MISSED_FAILURE_STEPS, NONE, code_error_steps, first_failing_applied, first_failing_code,
                           steps_between)

NOMINAL = [120.0 + 60.0 * k for k in range(16)]


def test_critical_width_between_codes():
    # 430 ps lies between code 5 (420) and code 6 (480): code 5 is the first to fail
    assert first_failing_code(430.0, NOMINAL, 15) == 5


def test_factor_of_two_moves_the_code():
    assert first_failing_code(2 * 430.0, NOMINAL, 15) == 12


def test_start_code_caps_the_answer():
    assert first_failing_code(2000.0, NOMINAL, 10) == 10


def test_a_cell_that_writes_at_every_code_reports_none():
    assert first_failing_code(100.0, NOMINAL, 15) == NONE


def test_equal_width_still_writes():
    assert first_failing_code(420.0, NOMINAL, 15) == 4


def test_measured_widths_not_nominal():
    widths = list(NOMINAL)
    widths[5] = 440.0
    assert first_failing_code(430.0, widths, 15) == 4


def test_distance_in_both_directions():
    assert code_error_steps(7, 430.0, NOMINAL, 15) == 2
    assert code_error_steps(3, 430.0, NOMINAL, 15) == 2
    assert code_error_steps(5, 430.0, NOMINAL, 15) == 0


def test_none_against_a_failing_code_is_a_miss():
    # a stuck-at-pass compare reports none where code 0 fails
    assert code_error_steps(NONE, 130.0, NOMINAL, 15) == MISSED_FAILURE_STEPS
    # a report of code 0 for a row that writes at every code
    assert code_error_steps(0, 100.0, NOMINAL, 15) == MISSED_FAILURE_STEPS
    assert MISSED_FAILURE_STEPS > 1


def test_none_against_none_is_exact():
    assert code_error_steps(NONE, 100.0, NOMINAL, 15) == 0
    assert steps_between(NONE, NONE) == 0


def test_steps_between_codes_either_order():
    assert steps_between(9, 5) == 4
    assert steps_between(5, 9) == 4


@pytest.mark.parametrize("codes", [(-2, 3), (3, 16)])
def test_steps_between_out_of_range_fails(codes):
    with pytest.raises(ValueError):
        steps_between(*codes)


@pytest.mark.parametrize("widths", [NOMINAL[:15], NOMINAL[:-1] + [math.nan], NOMINAL[:-1] + [-5.0]])
def test_garbled_widths_fail(widths):
    with pytest.raises(ValueError):
        first_failing_code(430.0, widths, 15)


@pytest.mark.parametrize("critical", [math.nan, 0.0, -300.0])
def test_garbled_critical_width_fails(critical):
    with pytest.raises(ValueError):
        first_failing_code(critical, NOMINAL, 15)


def test_reported_code_out_of_range_fails():
    with pytest.raises(ValueError):
        code_error_steps(16, 430.0, NOMINAL, 15)


# implied code from the codes a screen applied

APPLIED = {code: 120.0 + 60.0 * code for code in range(10, 4, -1)}


def test_applied_widths_place_the_code():
    # 430 ps lies between code 5 (420) and code 6 (480)
    assert first_failing_applied(430.0, APPLIED, 10) == 5
    assert first_failing_applied(2 * 430.0, APPLIED, 10) == 10


def test_applied_widths_that_stop_short_leave_it_open():
    # code 5 (420 ps) still writes a 400 ps cell, and code 4 was never applied
    assert first_failing_applied(400.0, APPLIED, 10) is None


def test_every_code_applied_and_written_is_none():
    widths = {code: 120.0 + 60.0 * code for code in range(11)}
    assert first_failing_applied(100.0, widths, 10) == NONE
    assert first_failing_applied(150.0, widths, 10) == 0


def test_start_code_not_applied_is_open():
    assert first_failing_applied(430.0, {9: 660.0}, 10) is None


@pytest.mark.parametrize("widths", [{5: -1.0}, {5: math.nan}, {16: 300.0}])
def test_garbled_applied_widths_fail(widths):
    with pytest.raises(ValueError):
        first_failing_applied(430.0, widths, 10)
