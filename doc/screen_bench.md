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
| loads | access drains of rows 0 to 14 on each bitline (bitline_drains_15 with 16.2 fF of wire), the PULSE inputs of the other 15 drivers (wl_driver_inputs_15) | 67 |
| holds | row 15's search lines held low and its matchline held high | 33 |
| bench | kit buffers between the controller's outputs and the macro pins (44 buf_2), CLK's buf_4 | 274 |

That is 3,046 MOS instances, which hold about 2.4 GB in ngspice. The controller's outputs that only
the bench reads (done, result_fail, result_code, finished) need no buffer, which
removed 42 instances. The 15 unselected and4 cells of the decoder and the search phase
of the control cells (about 190 instances) could become calibrated loads, since ADDR
stays at 15 and SEARCH low through a screen. That would save about 6% of the run and
needs its own calibration row, so it is not done.

## Sequence

The clock runs at the datasheet's 5 ns period (3.5 ns high). Reset is held for one
cycle and start spans the second falling edge. The controller writes the opposite word
once at code 10, then for each code from 10 down it writes, reads at code 10, writes
the opposite word and reads again, until a read fails or code 0 has passed. The
wrapper raises `finished` one falling edge after `done`, and the run stops there. A row
that passes every code therefore takes 48 cycles (240 ns), and the defect case near
code 5 about 28.

## Time step

ngspice lowers trtol from its default of 7 to 1 as soon as a circuit holds XSPICE
devices, which doubles the time steps of this run. The bench sets `.option xtrtol=7`,
the tolerance that the write deck and the other decks run with, and keeps the step
capped at 50 ps by the `tran` line. Both settings were compared on the word-line pulses
at the far cell at tt, in plain decks made from the bench's own with the wrapper's
start code set to 2:

| Pulse | trtol 1 (ps) | trtol 7 (ps) |
|---|---|---|
| write at code 2 | 260.2 to 260.3 | 259.6 to 264.1 |
| write at code 1 | 198.3 to 198.4 | 198.0 to 201.4 |
| write at code 0 | 147.2 to 147.6 | 151.1 to 151.9 |
| read at code 10 | 715.1 to 716.1 | 717.4 to 719.1 |

The pulses moved by at most 4.2 ps, against a code step of about 50 ps, and the run
took 120 s of CPU instead of 221 s. A cap of 500 ps was tried as well and is not kept.
A linear ramp lets the step grow to the cap, so pulse_gen's trip fell inside one step:
short pulses moved by up to 20 ps and, at ss_cold, the controller reported code 7 where
the cell implies code 1 (see the failure note "screen: a coarse time step broke the
co-simulation").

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

## Cost

Each figure is CPU time on this machine for one run of `signoff sim signoff/yamtac.toml
BENCH --corner CORNER -j 1`, from the schematic.

RESULTS_TABLE
