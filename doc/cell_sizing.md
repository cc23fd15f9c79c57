# tcam_cell sizing

The cell holds a ternary value in two SRAM halves, X and Y, each a pair of cross-coupled
inverters with two access devices on the word line. The screen measures the critical
word-line pulse width of every cell, so we want that width to be set by the cell's own
devices and to move with their mismatch, not to be the word line's edge. In the first cut
the access devices were wide and the pull-ups long and narrow, every cell wrote in about
80 ps, and a 4-sigma cell needed 74 to 96 ps against about 130 ps at code 0, so the screen
could never see mismatch. The cell is now re-centred so that the access device fights a
pull-up of comparable strength.

| Device | W/L (um) | Role | Reason |
|---|---|---|---|
| MPX, MPXB, MPY, MPYB (pfet_01v8) | 0.84/0.15 | pull-up | Fights the access device during a write, so the cell sets its own critical width. Wider pull-ups pushed the critical width at fs_hot toward half of code 10 (see the trials below). |
| MNX, MNXB, MNY, MNYB (nfet_01v8) | 1.2/0.15 | pull-down | Unchanged. Cell ratio 1.2/0.42 = 2.86 (at least 1.6 is needed for the code-15 read at ff_hot). |
| MAX, MAXB, MAY, MAYB (nfet_01v8) | 0.42/0.15 | access | Minimum size. Weak against the pull-up, and its large threshold spread is what the screen is meant to see. |
| MDX, MSX, MDY, MSY (nfet_01v8) | 0.5/0.15 | compare | Narrowed from 0.84 um into the search-time slack to cut search energy (`doc/search_energy.md`). |

The calibrated loads that stand for access devices were resized with them: `wl_gates_15`
in the write deck, and `wl_gates_16` and `bitline_drains_15` in `spice/loads.spice`. Their
calibration rows at tt (schematic) are cal_write_wl -0.0001%, cal_write_bl -0.007%,
cal_wl_gates_16 +1.33%, cal_search_row +2.17% and cal_search_sl +0.03%, from
`signoff sim signoff/yamtac.toml cal_wl` (and cal_bl, cal_loads, cal_ml_row, cal_ml_sl)
`--corner tt`.

## How the critical width is measured

The write_margin bench runs the write deck (the far cell of row 15 with its real word-line
driver, column 15's col_io and sense amplifiers, pulse_gen and calibrated loads). A code-15
PULSE raises the word line and SEL falls early to end it, so both edges come through the
real driver. The bisection judges each trial on the cell's settled state 600 ps after the
word line falls, and stops when the last passing and last failing widths lie within 2 ps.
It then repeats the two trials of that final bracket and reads the cell back at code 10
through column 15's sense amplifiers. The passing width must read the new value in both
halves and the failing width the old value in at least one half, which is the
specification's definition of a failed write. A read-back that disagrees is counted in
`write_margin.readback_errors`, whose row allows none, so the run fails instead of passing
silently. A read whose word-line pulse is more than 10% away from code 10's applied width
counts there too. IREF comes from 10 uA with 10 Mohm and 2 pF beside it.

The bisection runs on the time of the SEL fall, and the first trial of the write of one is
aimed at the nominal cell's bracket at that corner. The deck guesses the delay from the SEL
fall to the word line's fall from the supply, and at 1.98 V it tells ff_hot from fs_hot by
the word line's delay (1.17 against 1.25 ns), because the fs_hot cell needs about 60 ps
more. From there the search steps outward by 4 ps, doubling the step until it has a
passing and a failing trial, and the write of zero starts from the passing trial of the
write of one. Every transient keeps a 10 ps step, since 20 ps moved the critical width by
2.5 ps (failure note "write_margin: what broke while cutting the bench's cost").

## Threshold sigma

`scripts/device_sigma.py` runs 200 diode-connected devices of each size at 0.1 uA a square
with the kit's mismatch switched on (tt, seed 1) and takes the spread of VGS as the
threshold sigma. It runs ngspice in the hs compatibility mode that signoff uses, because
without it the same devices came out 12 to 14% tighter. The table comes from
`make device-sigma` (`python3 scripts/device_sigma.py --count 200`). The nfet figures are 2.2 to 4.3 times the
Pelgrom term of 3.356 mV um, as the kit's small-device factors predict. The pfet figures
come out slightly below the 5.856 mV um term, so we use the measured values.

| Device | W/L (um) | Pelgrom term (mV) | Measured sigma (mV) |
|---|---|---|---|
| nfet_01v8 | 1.2/0.15 | 7.9 | 17.5 |
| nfet_01v8 | 0.7/0.15 | 10.4 | 30.2 |
| nfet_01v8 | 0.42/0.15 | 13.4 | 57.3 |
| nfet_01v8 | 0.42/0.25 | 10.4 | 31.9 |
| pfet_01v8 | 0.42/0.3 | 16.5 | 16.5 |
| pfet_01v8 | 0.84/0.15 | 16.5 | 14.4 |
| pfet_01v8 | 1.0/0.15 | 15.1 | 13.1 |

## Write margin and read stress with mismatch

Each row below is one run of `signoff sim signoff/yamtac.toml write_margin --corner C -j 2`
(30 fixed-seed mismatch samples, which include pulse_gen, schematic). The ratio is code 10's
applied width over the worst critical width of the sample.

| Corner | Critical width, 30 samples | Sigma | Code 10 applied | Worst ratio (at least 2.0) | CPU per sample |
|---|---|---|---|---|---|
| tt | 101.7 to 132.6 ps | 7.8 ps | 682 to 734 ps | 5.48 | 10.9 s |
| ss_cold | 140.4 to 188.3 ps | 11.9 ps | 620 to 666 ps | 3.50 | 13.1 s |
| ff_hot | 84.7 to 110.2 ps | 6.1 ps | 727 to 778 ps | 6.97 | 9.5 s |
| sf_cold | 102.1 to 118.7 ps | 4.1 ps | 724 to 762 ps | 6.39 | 12.5 s |
| fs_hot | 136.2 to 241.7 ps | 28.0 ps | 641 to 695 ps | 2.83 | 10.3 s |

Every sample's bracket was 2 ps or narrower (row write_margin_resolution, at most 5 ps) and
no read-back contradicted its bracket (row write_margin_readback). The first cut's spread at
tt was 1.7 ps sigma, against 7.8 ps now. Note that ss_cold takes 13.1 s a sample against the
12 s budget.

`signoff sim signoff/yamtac.toml read_disturb --corner ff_hot -j 2` (30 samples,
schematic) gives no flipped cell and no misread, with the low node rising by at most
178 mV (232 to 250 mV with the first cut's sizes) under code-15 read pulses of 1033 to
1100 ps (row read_disturb_width, at least 816 ps). It takes 3.2 s a sample.

## Cost of the write-margin bench

Every transient of the bench starts at TRIG, and the word line rises only 1.2 to 1.6 ns
later, once pulse_gen's replica ramp has tripped. A bisection trial therefore costs about
0.45 s of CPU however short its pulse, a trial that has to be run again to settle about
1 s, and each of the four read-backs about 1.3 s. The bisection used to start from a fixed
guess of 150 ps for the delay from the SEL fall to the word line's fall and a 12 ps step,
so the first trial of the write of one came out 40 to 185 ps wider than the critical width
(except at fs_hot), and most trials walked back from there. It now starts at the corner's
nominal bracket, as described above.

Each row below is `signoff sim signoff/yamtac.toml write_margin --corner C --samples 0 -j 1`
(schematic), first on commit 8b709ea and then on commit cfdf0e8. The critical widths of
both writes stay within 1 ps, which is about the bisection's own resolution. Each cell gives
the figure before and after. CPU time on this shared machine moves by 10 to 20% with the
load, so the CPU column comes from running both inlined decks side by side in plain ngspice
(the same decks, with the same figures).

| Corner | Trials | Write 1 (ps) | Write 0 (ps) | Pulse ratio | CPU (s) |
|---|---|---|---|---|---|
| tt | 18 / 8 | 108.1 / 108.1 | 107.5 / 108.1 | 6.62 / 6.62 | 16.9 / 12.3 |
| ss_cold | 20 / 8 | 148.7 / 147.9 | 148.8 / 147.9 | 4.46 / 4.49 | 20.7 / 13.6 |
| ff_hot | 14 / 8 | 90.3 / 90.9 | 90.2 / 90.9 | 7.84 / 7.79 | 14.3 / 11.5 |
| sf_cold | 18 / 10 | 104.5 / 104.9 | 105.6 / 104.9 | 6.81 / 6.85 | 16.3 / 12.5 |
| fs_hot | 14 / 8 | 150.4 / 151.0 | 152.0 / 151.0 | 4.45 / 4.48 | 14.3 / 11.0 |

The 30-sample run at ss_cold, the slowest corner
(`signoff sim signoff/yamtac.toml write_margin --corner ss_cold --samples 30 -j 2`, commit
cfdf0e8, schematic), took 8 to 16 trials a sample (10.8 on average) and 427 s of CPU, or
14.2 s a sample with two runs at once, against the plan's 12 s. Its worst pulse ratio is
3.82, as in the last CI run, every bracket was 1.63 ps or narrower and no read-back
contradicted its bracket. What is left is mostly fixed: the four read-backs (about 5 s),
the set-up and the two code measurements (about 2 s), and 1.4 settling reruns a sample on
average at ss_cold.

## Sensitivity

`make sensitivity` shifts each of the six devices of the X half by two sigma (weak raises
the threshold's magnitude, strong lowers it), bisects both writes with the read-back check
at every corner, and prints the table below (schematic, no other mismatch). A write of one
raises X and lowers Y, so the Y half, which is not shifted, sets a floor under the write-one
column. The table comes from the target's five runs of
`signoff sim scripts/sweeps.toml sensitivity --corner C -j 1`, each of 2.3 to 2.6 CPU minutes.

| Shift (2 sigma) | Write | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| none | one | 109.7 | 129.5 | 98.3 | 89.5 | 167.3 |
| none | zero | 109.2 | 129.7 | 97.8 | 90.5 | 167.3 |
| MPX weak | zero | 107.0 | 126.7 | 96.7 | 88.9 | 162.1 |
| MPX strong | zero | 111.3 | 132.7 | 99.9 | 90.5 | 174.1 |
| MPXB weak | zero | 110.3 | 131.7 | 98.8 | 90.5 | 169.0 |
| MPXB strong | zero | 108.1 | 129.7 | 97.8 | 88.9 | 165.5 |
| MNX weak | zero | 109.2 | 129.7 | 98.8 | 90.5 | 167.3 |
| MNX strong | zero | 109.2 | 129.7 | 97.8 | 90.5 | 167.3 |
| MNXB weak | zero | 107.0 | 127.7 | 95.7 | 88.9 | 162.1 |
| MNXB strong | zero | 111.3 | 131.7 | 99.9 | 90.5 | 174.1 |
| MAX weak | one | 109.7 | 131.5 | 98.3 | 89.5 | 174.1 |
| MAX weak | zero | 125.0 | 150.8 | 111.0 | 97.6 | 225.5 |
| MAX strong | zero | 105.9 | 125.7 | 95.7 | 87.3 | 162.1 |
| MAXB weak | one | 121.5 | 145.1 | 107.6 | 95.4 | 216.1 |
| MAXB weak | zero | 112.4 | 135.7 | 101.1 | 91.3 | 179.1 |
| MAXB strong | zero | 106.0 | 125.7 | 95.7 | 87.3 | 162.1 |

Widths are in ps. The write-one column of every shift left out of the table stays within
1.7 ps of the unshifted cell, which is the bisection's resolution.

The access device of the falling node is the weak device of the screen: MAX when X is
written to 0 (MAXB when X is written to 1, and MAY and MAYB in the Y half). Its 2-sigma
weak shift lengthens the write by 7 to 58 ps, far more than any pull-up or pull-down. Its
4-sigma shift is 4 x 57.3 mV = 0.229 V, a threshold increase.

## The weak cell against the codes

`signoff sim signoff/yamtac.toml weak_code --corner C -j 1` bisects the unshifted cell and
the cell with MAX 0.229 V weak, measures every code's width at the far cell's word-line pin
in the write deck, and prints the code that the weak cell's critical width implies (the
highest code at or below 10 whose width is under it, -1 for none) and its distance above
the unshifted cell's. Both are stretch rows (weak_cell_code, weak_cell_steps).

| Corner | Unshifted cell | 4-sigma cell | Code 0 width | Implied code | Codes above the unshifted cell | CPU |
|---|---|---|---|---|---|---|
| tt | 109.7 ps | 149.0 ps | 117.4 ps | 0 | 1 | 33 s |
| ss_cold | 129.7 ps | 185.5 ps | 135.5 ps | 1 | 2 | 34 s |
| ff_hot | 98.3 ps | 129.7 ps | 115.0 ps | 0 | 1 | 33 s |
| sf_cold | 90.5 ps | 108.7 ps | 134.8 ps | -1 | 0 | 35 s |
| fs_hot | 167.3 ps | 477.8 ps | 115.5 ps | 6 | 5 | 32 s |

The goal is met at four corners and missed at sf_cold. There the cell writes fast (the
unshifted cell needs 90 ps) and the weak shift adds only 18 ps, 26 ps short of code 0.
The window is narrow at the other end as well: at tt and ss_cold the unshifted cell sits
only 6 to 8 ps below code 0, and at fs_hot the same 4-sigma cell already needs 478 ps,
72% of code 10. A slower cell would put the unshifted cell above code 0 at tt and ss_cold
and push the 30-sample worst case at fs_hot toward the ratio limit.

## Trial sizes

Before choosing, we ran trial sizes through a copy of the write-margin deck with plain
ngspice, without mismatch, without the hs compatibility mode and still with the heavier
word-line load of the 0.7 um access devices, so their widths run 5 to 25 ps above the
final ones and serve only to compare sizes. The figure is the slower of
the two writes.

| Pull-up | Access | tt | sf_cold | fs_hot |
|---|---|---|---|---|
| 0.55/0.15 | 0.42/0.15 | | 109.4 ps | 131.9 ps |
| 0.7/0.15 | 0.42/0.15 | 117.2 ps | 112.8 ps | 156.7 ps |
| 0.7/0.15 | 0.42/0.2 | 125.3 ps | 119.4 ps | 173.5 ps |
| 0.84/0.15 | 0.42/0.15 | 127.1 ps | 117.7 ps | 191.1 ps |
| 1.0/0.15 | 0.42/0.15 | | 123.4 ps | 285.0 ps |
| 1.0/0.15 | 0.42/0.25 | | 134.7 ps | 864.7 ps |

With 1.0/0.15 pull-ups a 0.197 V access shift took fs_hot to 462 ps, beyond half of code
10, while sf_cold moved by 6 ps. In every trial fs_hot was the slowest corner and sf_cold
close to the fastest, so the two skew corners bound the window. The 0.84/0.15 pull-up is the strongest that leaves the 30-sample ratio at fs_hot well above 2.0
(2.83).
