# Screen bench

The screen benches (`screen` and `screen_defect`, both `yamtac/screen_bench.py`) check
that the screen controller reports the code that a faulty cell's own critical width
implies. Each run has three parts. The controller (`rtl/screen_ctrl.sv`, wrapped by
`benches/screen_cosim.v`) runs in Icarus through ngspice's d_cosim against
`yamtac_write15`, the macro's write and read path with row 15 as cells, until it is
done. The faulty cell's critical width is then bisected in a copy of the write deck
that holds the same cell. Last, the bench takes the width of every code that the
co-simulation applied at the far cell's word-line pin and prints the distance between
the code these imply and the code the controller reported.

## What the co-simulation holds

The controller compares every bit of RX and RY, so every device on row 15's write and
read path is kept. A screen never searches, so the search path is left out.

| Part | In the netlist | Instances |
|---|---|---|
| column periphery | 16 col_io, each with its write drivers, bitline precharge and two sense_amp | 1792 |
| control and decoder | the control cells and the full decoder (kit logic cells) | 526 |
| row 15 | 16 tcam_cell (the far one faulty), its met1 word line and matchline | 256 |
| pulse_gen and word line | pulse_gen, row 15's wl_driver | 98 |
| loads | access drains of rows 0 to 14 on each bitline (bitline_drains_15 with the drawn cells' wiring), the PULSE inputs of the other 15 drivers (wl_driver_inputs_15) | 67 |
| holds | row 15's search lines held low and its matchline held high | 33 |
| bench | kit buffers between the controller's outputs and the macro pins (44 buf_2), CLK's buf_4 | 274 |

That is 3,046 MOS instances, which hold about 2.4 GB in ngspice. The controller's
outputs that only the bench reads (done, result_valid, result_fail, result_code, finished) need no
buffer, which removed 42 instances. The 15 unselected and4 cells of the decoder and the
search phase of the control cells (about 190 instances) could become calibrated loads,
since ADDR stays at 15 and SEARCH low through a screen. That would save about 6% of the
run and needs its own calibration row, so it is not done.

## Sequence

The clock runs at the datasheet's 5 ns period (3.5 ns high). Reset is held for one
cycle, and start is low at the first falling edge and high at the second. The controller
writes the opposite word once at the start code, then for each code from there down it
writes, reads at code 10, writes the opposite word and reads again, until a read fails
or code 0 has passed. The read data are compared on the falling edge after the one that
ends a read, while the next write runs, because RX and RY arrive only 0.5 ns before the
end of the read at the slow corner and the macro holds them until its next read. The
wrapper raises `finished` one falling edge after `done`, and the run stops there.

The benches start at code 7, not at the default code 10, because each code costs four
cycles of the co-simulation. A start code must lie at least two codes above every
case's implied code, so that the screen still finds the first failing code from above.
From code 10 the highest implied code of the eight cases is 5, the defect case (results
below), so code 7 holds that margin. The start code is fixed in `yamtac/screen_bench.py`,
which hands it to the wrapper when it compiles the controller, and it is never taken
from the bench's own bisection, since that would hand the answer to the controller.
Every code left out saves 20 ns, so a row that passes every code ends at about 201 ns
rather than 261 ns. At tt the 4-sigma cell's run ended at 191 ns (251 ns from code 10)
and the defect case's at 91 ns (151 ns).

The controller model is given the routed controller's latest output delay at the corner
less the delay of the bench's pin buffer (0.45 ns at tt, 0.97 ns at ss_cold and sf_cold,
0.29 ns at ff_hot and fs_hot), where the first version of this bench used an estimate
of 0.6 ns.

## Time step

The co-simulation keeps ngspice's own settings for a circuit with XSPICE devices:
trtol 1 (ngspice lowers it from 7 when such devices are present) and the step capped at
the `tran` line's 50 ps. Most of its CPU time goes to evaluating the devices at each
time point (about 75% in a plain run of its first 60 ns), so the cost follows the
instance count and the number of time points. A cap of 500 ps alone saved 9% of the
time points. trtol 7 roughly halved them but changed a figure, and both together broke
the co-simulation, so neither is kept (see the failure note "screen: a coarser time step
changed the co-simulation's codes"). With trtol 7 and the 50 ps cap,
the word-line pulses at the far cell moved by at most 4.2 ps (tt, plain decks made from
the bench's own with the wrapper's start code set to 2):

| Pulse | trtol 1 (ps) | trtol 7 (ps) |
|---|---|---|
| write at code 2 | 260.2 to 260.3 | 259.6 to 264.1 |
| write at code 1 | 198.3 to 198.4 | 198.0 to 201.4 |
| write at code 0 | 147.2 to 147.6 | 151.1 to 151.9 |
| read at code 10 | 715.1 to 716.1 | 717.4 to 719.1 |

That run took 120 s of CPU against 221 s. Through signoff, on the schematic cell of
that time, trtol 7 and trtol 3 both moved the defect case's reported code by one, where
its critical width lay about 2% from a code's applied width, a margin that the solver's
tolerance can move.

## Code widths

Each code's width is the mean of the write pulses that the co-simulation applied at that
code, measured at the far cell's word-line pin between the crossings of VDD/2. Each TRIG
rise opens a window that must hold exactly one pulse, and WRITE, TEST and CODE are read
at that rise. These are the pulses that the faulty cell actually saw, in the screen's
own order and after the same history.

A screen that reports a failing code r has applied codes 10 down to r only. If the
applied width at r is shorter than the critical width, the implied code is r or above
and is fully known. If it is not, the lower codes are needed; the bench then runs the
pulse bench (`benches/pulse.sp`) and takes every code's width from it, as it did
before, and prints `pulse_bench_runs = 1`.

## Results

From code 10, with the drawn cell, the two benches gave the codes below: the screen
bench from `signoff run signoff/yamtac.toml` on commit afef66e, and screen_defect from
`signoff sim signoff/yamtac.toml screen_defect --corner tt,ss_cold,ff_hot` on that
commit with the present defect resistances. "None" is a row that passes every code.
These runs set the start code above.

| Bench | Corner | Critical width (ps) | Reported / implied code | Steps | Simulated (ns) |
|---|---|---|---|---|---|
| screen | tt | 153.9 | 0 / 0 | 0 | 251 |
| screen | ss_cold | 232.7 | 1 / 1 | 0 | 231 |
| screen | ff_hot | 123.3 | none / none | 0 | 261 |
| screen | sf_cold | 135.9 | none / none | 0 | 261 |
| screen | fs_hot | 289.5 | 2 / 3 | 1 | 210 |
| screen_defect | tt | 456.7 | 5 / 5 | 0 | 151 |
| screen_defect | ss_cold | 431.4 | 5 / 5 | 0 | 151 |
| screen_defect | ff_hot | 445.8 | 5 / 5 | 0 | 151 |

From code 7, CI's run of commit ffb8d18 gave the codes below. The critical widths are
those from code 10, and so are the reported codes. Each applied width moved by -1.4 to
+0.9 ps with the shorter history.

| Bench | Corner | Code 0 applied (ps) | Reported / implied code | Steps | Simulated (ns) |
|---|---|---|---|---|---|
| screen | tt | 146.5 | 0 / 0 | 0 | 191 |
| screen | ss_cold | not applied | 1 / 1 | 0 | 171 |
| screen | ff_hot | 145.1 | none / none | 0 | 200 |
| screen | sf_cold | 135.5 | none / 0 | 16 | 201 |
| screen | fs_hot | not applied | 2 / 3 | 1 | 150 |
| screen_defect | tt, ss_cold, ff_hot | not applied | 5 / 5 | 0 | 90 to 91 |

At sf_cold the row misses. The 4-sigma cell's bisection gives 135.9 ps, the top of a
1.4 ps bracket (134.5 to 135.9 ps), and code 0 was applied at 135.5 ps, inside that
bracket. The cell wrote at code 0 in the co-simulation, so the controller reported a
row that passes every code, and a row reported as passing against an implied failing
code scores 16 steps. From code 10 code 0 was applied at 136.9 ps, just above the
bracket, and the row was met. Either way the answer rests on a tie that the bench
cannot resolve, because code 0 (135 to 148 ps over the corners) lies near the 4-sigma
cell's critical width at sf_cold. The row stands in `signoff/pending` until code 0
moves nearer its nominal 120 ps.

At fs_hot the 4-sigma cell's critical width and code 3's applied width agree within
0.1 ps. The cell wrote at code 3 in the co-simulation, while the bisection's critical
width lies just above code 3's width, so the report is one step off, within the row's
limit.

## Cost

Nearly all of a run is the co-simulation of 3,046 instances at ngspice's XSPICE step
settings, about 6 s of CPU for every simulated nanosecond on this machine with other
simulations beside it. The wall times below are of the ngspice runs at tt, each on one
thread, with the drawn cell.

| Bench | Start code | Simulated (ns) | Co-simulation (s) | Bisection (s) | Run |
|---|---|---|---|---|---|
| screen | 10 | 251 | 1457 | 18 | signoff run, commit afef66e |
| screen | 7 | 191 | 1154 | 22 | signoff sim, start code 7 |
| screen_defect | 10 | 151 | 842 | 26 | signoff sim, commit afef66e with the present defect |
| screen_defect | 7 | 91 | 512 | 33 | signoff sim, start code 7 |

No run needed the pulse bench. The plan's budget of 6 CPU minutes a run is not
reached. The levers that remain are the instance count (the decoder and search-phase
loads above, about 6%) and the time step, whose cheaper settings changed a figure.
