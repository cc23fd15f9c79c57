"""Code that a critical write width implies, and its distance from the controller's report."""

import math

NONE = -1

# A row reported as passing against an implied failing code, or the reverse, is scored as a
# miss of the whole code range, so that it can never look like a one-step error.
MISSED_FAILURE_STEPS = 16


def first_failing_code(critical_ps, widths_ps, start_code):
    """Highest code k <= start_code with widths_ps[k] < critical_ps, or NONE."""
    if not math.isfinite(critical_ps) or critical_ps <= 0:
        raise ValueError(f"critical width {critical_ps!r} is not a positive number")
    if len(widths_ps) != 16:
        raise ValueError(f"{len(widths_ps)} code widths, not 16")
    return first_failing_applied(critical_ps, dict(enumerate(widths_ps)), start_code)


def steps_between(reported_code, implied_code):
    """Distance in codes; a pass against a failure either way is MISSED_FAILURE_STEPS."""
    for code in (reported_code, implied_code):
        if not NONE <= code <= 15:
            raise ValueError(f"code {code} is outside -1 to 15")
    if reported_code == NONE and implied_code == NONE:
        return 0
    if NONE in (reported_code, implied_code):
        return MISSED_FAILURE_STEPS
    return abs(reported_code - implied_code)


def code_error_steps(reported_code, critical_ps, widths_ps, start_code):
    """Steps between the reported code (NONE for a row that passed) and the implied one."""
    return steps_between(reported_code, first_failing_code(critical_ps, widths_ps, start_code))


def first_failing_applied(critical_ps, widths_ps, start_code):
    """The implied code from the widths of the codes that were applied, given as {code: ps}.

    None means that the applied codes leave it open: the search reached a code that was
    never applied before it found a width under the critical one.
    """
    if not math.isfinite(critical_ps) or critical_ps <= 0:
        raise ValueError(f"critical width {critical_ps!r} is not a positive number")
    if not 0 <= start_code <= 15:
        raise ValueError(f"start code {start_code} is outside 0 to 15")
    for code, width in widths_ps.items():
        if not 0 <= code <= 15:
            raise ValueError(f"code {code} is outside 0 to 15")
        if not math.isfinite(width) or width <= 0:
            raise ValueError(f"code width {width!r} is not a positive number")
    for code in range(start_code, -1, -1):
        if code not in widths_ps:
            return None
        if widths_ps[code] < critical_ps:
            return code
    return NONE
