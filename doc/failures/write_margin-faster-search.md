# write_margin: what broke while cutting the bench's cost

Three changes were tried to make the write-margin bench cheaper. One was kept with a fix,
and two were dropped.

**Trial limit.** With the first trial aimed at each corner's nominal bracket and a 4 ps
first step, the bisection test on the ideal write deck failed for a write of one with a
230 ps critical width (233.1 ps reported). The ideal deck has almost no delay from SEL to
the word line, so the guessed delay of 226 ps put the first trials before the word line
rose at all, and the search needed 15 trials against the limit of 14. The limit is
now 20 trials. On the real deck a run takes 8 to 10 trials in all at the five corners.

**Coarser time step.** With every transient at 20 ps instead of 10 ps (plain ngspice on
signoff's deck at tt), the critical width of the write of zero moved from 107.5 to 110.0 ps
and two read-backs contradicted their bracket. Every transient stays at 10 ps.

**Earlier TRIG in the read-back.** The read-back waits for the code-15 PULSE to run out
before TRIG falls and SEL rises again. With TRIG dropped 100 ps after write enable instead
(plain ngspice at tt), PULSE did not stop. It fell at 2.34 ns, later than the 2.19 ns it
falls at on its own, and SEL rose under it, so the word line gave a stray pulse of about
345 ps before the code-10 read. No read-back was counted as wrong, because the check only
refused a read with no word-line pulse. The wait is kept, and a read whose word-line pulse
is more than 10% away from code 10's applied width now counts as a read-back error.
