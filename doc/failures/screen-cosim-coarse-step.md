# screen: a coarse time step broke the co-simulation

To cut the screen bench's CPU time, its co-simulation was run with trtol back at 7
(`.option xtrtol=7`, ngspice drops it to 1 when XSPICE devices are present) and with the
time step allowed to grow to 500 ps between edges instead of 50 ps. At tt the run took
less than half the time and still reported no failing code, but the word-line pulses at the
far cell had moved against a run at the old settings: code 1 from 198 to 178 ps, code 5
from 422 to 408 ps, one read from 716 to 754 ps, and the two writes at one code no longer
agreed. At ss_cold the controller reported code 7 where the weak cell's critical width
(221 ps) implies code 1, although the pulses it had applied were 477 to 669 ps long.

The ramps in pulse_gen are nearly linear, so the truncation error lets the step grow to
its cap across them, and the detector's trip then falls inside one step of up to 500 ps,
as in the failure note "pulse bench: coarse time steps moved the widths by up to 100 ps".

Fixed by keeping the cap at 50 ps (the `tran` line's step) and raising trtol alone. With
the controller started at code 2 at tt, the pulses then stay within 4.2 ps of a run at
trtol 1, for about half its time steps.
