# screen: a tie at code 0 at sf_cold after the start code moved to 7

With both screen benches starting at code 7, CI's run of commit ffb8d18 gave 16 steps
at sf_cold, where the runs from code 10 had met the row. The codes at the other four
corners and the defect case's codes were those from code 10.

Cause: at sf_cold the 4-sigma cell's critical width, 135.9 ps, is the top of a 1.4 ps
bisection bracket, and code 0's pulse lies inside or just above that bracket. From code
10 the co-simulation applied code 0 at 136.9 ps; from code 7, with a shorter pulse
history, at 135.5 ps. The cell wrote at 135.5 ps, so the controller reported a row that
passes every code, while the bisection's width implies a failure at code 0. The bench
scores a pass against a failing code as 16 steps. Code 0 runs 135 to 148 ps over the
corners against its nominal 120 ps, so at sf_cold it sits on the 4-sigma cell's width.

Not fixed. The start code stays at 7, because code 10 decided the same tie the other
way by only 1 ps and ran past the bench's time-out in CI. The row stands in
signoff/pending until pulse_gen's code 0 lies nearer its nominal width.
