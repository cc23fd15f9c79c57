"""Synthetic waveforms for the measurement tests."""

VDD = 1.8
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
