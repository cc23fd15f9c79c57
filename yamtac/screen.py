"""The code that a critical write width implies, and its distance from the code a controller reports.

The screen steps the code down from its start code, and a write at code k fails when the
code's pulse is shorter than the cell's critical width. So the first failing code is the
highest code at or below the start whose width is under the critical width. A row that
writes at every code reports none, which we count as code -1, one step below code 0.
"""

import math

NONE = -1


def first_failing_code(critical_ps, widths_ps, start_code):
    """Highest code k <= start_code with widths_ps[k] < critical_ps, or NONE."""
    if not math.isfinite(critical_ps) or critical_ps <= 0:
        raise ValueError(f"critical width {critical_ps!r} is not a positive number")
    if len(widths_ps) != 16:
        raise ValueError(f"{len(widths_ps)} code widths, not 16")
    for width in widths_ps:
        if not math.isfinite(width) or width <= 0:
            raise ValueError(f"code width {width!r} is not a positive number")
    if not 0 <= start_code <= 15:
        raise ValueError(f"start code {start_code} is outside 0 to 15")
    for code in range(start_code, -1, -1):
        if widths_ps[code] < critical_ps:
            return code
    return NONE


def code_error_steps(reported_code, critical_ps, widths_ps, start_code):
    """Steps between the reported code (NONE for a row that passed) and the implied one."""
    if not NONE <= reported_code <= 15:
        raise ValueError(f"reported code {reported_code} is outside -1 to 15")
    return abs(reported_code - first_failing_code(critical_ps, widths_ps, start_code))
