# Bisection loop that never saw a passing write

In the first bisection every trial was judged a failed write, even at 735 ps. Two ngspice control-language traps were behind it.

- `let written = dx > 0` is not a comparison. The `>` redirects the command's output to a file named `0`, so `written` was never set. The loop now uses `gt` and `lt`.
- Vectors made with `let` after a `tran` belong to that transient's plot and vanish with `destroy all`, so the SEL timing and the bisection state were lost between trials. Every vector that the loop keeps is now made once before the first `tran`, in the const plot, and only assigned afterwards.

A third trap showed once the loop worked: a trial whose word line never reaches VDD/2 makes `meas` fail, and signoff voids a run in which a failed measure feeds other figures. The loop now checks the peak of WL first and takes such a trial as a failed write of width 0.
