# screen: the co-simulation ran past the bench's 30 minutes in CI

In the CI run of commit dfc7aa2 (7,000 s of wall time, five simulations at once) the
screen bench at tt and at one more corner had not finished after the 30 minutes that
signoff/yamtac.toml gives the bench, so screen_cosim gave no value and yamtac's sign-off
failed. On this machine the same co-simulation from code 10 took 1,457 s at tt in a
signoff run of commit afef66e, so the slower CI machine had little room left.

Cause: the co-simulation costs about 6 s of CPU for every simulated nanosecond (3,046
instances at ngspice's XSPICE step settings), and a screen that starts at the default
code 10 runs 48 cycles for a row that passes every code. The machines of the last two
CI runs also ran each simulation about twice as slowly as those of the earlier ones.

Fix: both screen benches start at code 7, at least two codes above every case's
implied code from code 10 (5 at most, the defect case). At tt the co-simulation
took 1,154 s (191 ns) and the defect case 512 s (91 ns), with the same codes as from
code 10. CI now also runs six simulations at once where memory allows, and runs the
controller's flow beside the small configurations. The bench's time-out stays at
30 minutes. In CI's run of commit ffb8d18 the longest co-simulation took 1,191 s and
the whole run 4,693 s. The shorter history moved code 0's pulse at sf_cold across the
4-sigma cell's critical width, which is described in "screen: a tie at code 0 at
sf_cold after the start code moved to 7".
