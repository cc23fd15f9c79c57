# Read-back contradicting the write-margin bracket

When the write-margin bench first confirmed its final bracket by read-backs at code 10, two
of the four read-backs failed in every sample at tt and ss_cold (30 samples at tt, 2 at
ss_cold, schematic), so the run would have failed its read-back row. There were two causes.

The first was in the check. At the failing width of a write one half can flip while the
other does not, and the read then shows neither the old word nor the new one (RX = RY = 1
after a failed write of zero). The check asked for the whole old word. It now follows the
specification's rule: the failing width must read the old value in at least one half, and the
passing width must read the new value in both.

The second was in the stimulus. The bisection's trials kept write enable high to the end,
while the read-back trial dropped write enable and started the precharge 150 ps after the
word line fell, and ran with a coarser time step. Near the critical width the cell sits
close to its metastable point when the word line falls (X at 0.96 V and XB at 0.04 V at
ss_cold), and those differences were enough to tip it the other way, so the passing width of
the bisection failed its read-back. The trials now drop write enable and start the precharge
at the same time after the word line as the read-back does, both at the same 10 ps step, and
each end of the bracket keeps the edge times of its own trial.
