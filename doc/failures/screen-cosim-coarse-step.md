# screen: a coarser time step changed the co-simulation's codes

ngspice lowers trtol from its default of 7 to 1 once a circuit holds XSPICE devices, and
the screen's co-simulation caps its step at 50 ps (the `tran` line's step). Both were
relaxed to cut the bench's CPU time, and both were put back.

With trtol at 7 (`.option xtrtol=7`) and the step allowed to reach 500 ps, the run took
less than half the time, but the word-line pulses at the far cell moved against a run at
the old settings (tt): code 1 from 198 to 178 ps, code 5 from 422 to 408 ps, one read from
716 to 754 ps, and the two writes at one code no longer agreed. At ss_cold the controller
reported code 7 where the weak cell's critical width (221 ps) implies code 1, although
the pulses it had applied were 477 to 669 ps long. The ramps in pulse_gen are nearly
linear, so the truncation error lets the step grow to its cap across them and the
detector's trip falls inside one step, as in the failure note "pulse bench: coarse time
steps moved the widths by up to 100 ps".

With trtol at 7 and the step at 50 ps, the pulses stayed within 4.2 ps of the old
settings (tt, controller started at code 2) and the run took about half the CPU time.
The weak cell still gave the old codes at ss_cold (1) and fs_hot (3). The defect cell at
tt, however, wrote at code 5 with a 420 ps pulse, against a critical width of 432 ps in
the write deck, and the controller reported code 4 where the old runs reported 5. That
is one step and still within the row's limit, but it is a changed figure, not the same
check made cheaper. A plain deck made from the bench's own at trtol 3 reported code 4
as well. The defect cell at tt needs 432 ps and code 5 applies 422 ps, so its figure
rests on a margin of about 2%, which the solver's tolerance can move. The write deck
caps its own step at 10 ps, and at trtol 1 the co-simulation agreed with it at every
corner of the last CI run and of the runs in "Screen bench".

Fixed by keeping trtol at 1 and the step at 50 ps. The bench now says so beside its
`tran` line.
