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
cycle, and start is low at the first falling edge and high at the second. The controller writes the
opposite word once at code 10, then for each code from 10 down it writes, reads at code
10, writes the opposite word and reads again, until a read fails or code 0 has passed.
The read data are compared on the falling edge after the one that ends a read, while the
next write runs, because RX and RY arrive only 0.5 ns before the end of the read at the
slow corner and the macro holds them until its next read. The wrapper raises `finished` one falling edge after `done`, and the
run stops there. A run whose row passes every code therefore ends at 261 ns, and the
defect case, reported at code 5, at 151 ns. The controller model is given
the routed controller's latest output delay at the corner less the delay of the bench's
pin buffer (0.45 ns at tt, 0.97 ns at ss_cold and sf_cold, 0.29 ns at ff_hot and fs_hot),
where the first version of this bench used an estimate of 0.6 ns.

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

With the drawn cell the two benches give the codes below: the screen bench from `signoff
run signoff/yamtac.toml` on commit afef66e, and screen_defect from `signoff sim
signoff/yamtac.toml screen_defect --corner tt,ss_cold,ff_hot` on that commit with the
present defect resistances. "None" is a row that passes every code.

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

At fs_hot the 4-sigma cell's critical width and code 3's applied width agree within
0.1 ps. The cell wrote at code 3 in the co-simulation, while the bisection's critical
width lies just above code 3's width, so the report is one step off, within the row's
limit.

## Cost

Each figure below is the CPU time of one run of `signoff sim signoff/yamtac.toml BENCH
--corner CORNER -j 1` on this machine (schematic cell, commit cd70df4), with other
simulations sharing the machine. The co-simulation and bisection times are the wall
times of their ngspice runs, each on one thread. Every run held at most 2.42 GB.

| Bench | Corner | CPU (s) | Co-simulation (s) | Bisection (s) |
|---|---|---|---|---|
| screen | tt | 718 | 700 | 17 |
| screen | ss_cold | 579 | 558 | 20 |
| screen | ff_hot | 728 | 712 | 13 |
| screen | sf_cold | 731 | 712 | 17 |
| screen | fs_hot | 525 | 506 | 17 |
| screen_defect | tt | 399 | 373 | 25 |
| screen_defect | ss_cold | 455 | 430 | 22 |
| screen_defect | ff_hot | 421 | 402 | 17 |

No run needed the pulse bench. Before these changes (commit f149dfd) the screen bench
took 864 s at tt: 734 s in the co-simulation (251 ns), 16 s in the bisection and 113 s
in the pulse bench. The co-simulation still costs 2.6 to 3.0 s of CPU for every
simulated nanosecond (2.9 s before, at tt), so the saving is the pulse bench and the
two cycles. With them the screen bench took 55 CPU minutes over its five corners and
screen_defect 21 over its three, against 69 and 28 in the CI run of commit 1d5bfda.

The plan's budget of 4 minutes a corner is not reached. Nearly all of what is left is
the co-simulation of 3,046 instances over up to 48 cycles at ngspice's XSPICE step
settings. The levers that remain are the instance count (the decoder and search-phase
loads above, about 6%) and the time step, whose cheaper settings changed a figure.
