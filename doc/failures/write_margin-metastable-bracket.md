# write_margin: a read-back contradicted the bracket at ss_cold

With the two-ramp pulse_gen, sample 13 of the 30-sample write_margin run at ss_cold
printed `readback_errors = 1`. In the write of one, the bisection's passing width
(158.5 ps) had left X and Y on the new side 600 ps after the word line fell, but the
read-back at code 10 found X at its old value and Y at its new one. The two widths of
the bracket were 1 ps apart, so the X half had stopped close to its balance point, and
it fell back after the bisection had judged it.

Fix: a trial whose X or Y difference is still under VDD/2 when it is judged is run
again 2.5 ns longer and judged then (`write_margin.settled_late` counts them). The same
sample then gives 159.5 ps with no contradicting read-back, and two trials of it were
run again. It was checked with plain ngspice on signoff's inlined deck of that sample.
