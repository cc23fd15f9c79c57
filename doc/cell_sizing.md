# tcam_cell sizing

The cell holds a ternary value in two SRAM halves, X and Y, each a pair of cross-coupled
inverters with two access devices on the word line. The screen measures the critical
word-line pulse width of every cell, so we want that width to be set by the cell's own
devices and to move with their mismatch, not to be the word line's edge. The access device
therefore fights a pull-up of comparable strength. Every figure below comes from the drawn
cell, simulated from its extracted netlist (`doc/layout.md`), whose storage nodes carry
about 0.75 fF of wiring each.

| Device | W/L (um) | Role | Reason |
|---|---|---|---|
| MPX, MPXB, MPY, MPYB (pfet_01v8) | 0.75/0.15 | pull-up | Fights the access device during a write, so the cell sets its own critical width. A wider pull-up brings the write's pole nearer, and at 0.84 um the drawn cell's 30-sample ratio at fs_hot fell to 2.0 (see the trials below). |
| MNX, MNXB, MNY, MNYB (nfet_01v8) | 1.2/0.15 | pull-down | Cell ratio 1.2/0.42 = 2.86 (at least 1.6 is needed for the code-15 read at ff_hot). |
| MAX, MAXB, MAY, MAYB (nfet_01v8) | 0.42/0.15 | access | Minimum size. Weak against the pull-up, and its large threshold spread is what the screen is meant to see. |
| MDX, MSX, MDY, MSY (nfet_01v8) | 0.5/0.15 | compare | Narrowed from 0.84 um into the search-time slack to cut search energy (`doc/search_energy.md`). |

The calibrated loads that stand for cells (`wl_gates_15` in the write deck, and
`wl_gates_16`, `matchline_drains_16`, `search_gates_15` and `bitline_drains_15` in
`spice/loads.spice`) carry the drawn cells' wiring beside their devices, and their
calibration rows hold them against drawn cells within 5% at every corner.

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
| pfet_01v8 | 0.75/0.15 | 17.5 | 15.4 |
| pfet_01v8 | 0.84/0.15 | 16.5 | 14.4 |
| pfet_01v8 | 1.0/0.15 | 15.1 | 13.1 |

## Write margin and read stress with mismatch

The figures below come from `signoff run signoff/yamtac.toml` on commit afef66e, whose
write_margin bench runs 30 fixed-seed mismatch samples (which include pulse_gen) at the
five corners and, through the row write_margin_ss_hot, at ss, 85 C, 1.62 V. The ratio is
code 10's applied width over the worst critical width of the sample.

| Corner | Critical width, 30 samples | Sigma | Code 10 applied | Worst ratio (at least 2.0) |
|---|---|---|---|---|
| tt | 109.7 to 131.6 ps | 5.9 ps | 667 to 758 ps | 5.32 |
| ss_cold | 150.7 to 185.9 ps | 9.4 ps | 602 to 710 ps | 3.43 |
| ff_hot | 92.0 to 109.5 ps | 4.8 ps | 665 to 749 ps | 6.32 |
| sf_cold | 107.4 to 122.3 ps | 3.9 ps | 669 to 757 ps | 5.66 |
| fs_hot | 145.9 to 212.5 ps | 18.1 ps | 625 to 722 ps | 3.12 |
| ss, 85 C, 1.62 V | 174.0 to 237.3 ps | 17.1 ps | 613 to 723 ps | 2.75 |

Slow devices at 85 C and the low supply are the binding case. Every sample's bracket was 1.97 ps or narrower (row
write_margin_resolution, at most 5 ps) and no read-back contradicted its bracket (row
write_margin_readback).

The read_disturb bench of the same run (30 samples at ff_hot) gives no flipped cell and
no misread, with the low node rising by at most 165 mV under code-15 read pulses of 912 to
1000 ps (row read_disturb_width, at least 816 ps).

## Cost of the write-margin bench

Every transient of the bench starts at TRIG, and the word line rises only 1.2 to 1.6 ns
later, once pulse_gen's replica ramp has tripped. A bisection trial therefore costs about
0.45 s of CPU however short its pulse, a trial that has to be run again to settle about
1 s, and each of the four read-backs about 1.3 s. The bisection starts at the corner's
nominal bracket, so a sample takes 8 to 16 trials. CI prints the bench's CPU time.

## Sensitivity

`make sensitivity` shifts each of the six devices of the X half by two sigma (weak raises
the threshold's magnitude, strong lowers it), bisects both writes with the read-back check
at every corner, and prints the table below (drawn cell, no other mismatch). A write of one
raises X and lowers Y, so the Y half, which is not shifted, sets a floor under the write-one
column. The table comes from the target's five runs of
`signoff sim scripts/sweeps.toml sensitivity --corner C -j 1` on commit afef66e.

| Shift (2 sigma) | Write | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| none | one | 115.8 | 159.8 | 97.0 | 111.5 | 158.0 |
| none | zero | 115.8 | 159.8 | 97.0 | 111.5 | 158.0 |
| MPX weak | zero | 113.0 | 157.0 | 95.5 | 110.3 | 154.6 |
| MPX strong | zero | 117.1 | 163.9 | 98.4 | 113.6 | 163.4 |
| MPXB weak | zero | 115.8 | 161.2 | 97.0 | 112.5 | 160.2 |
| MPXB strong | zero | 114.4 | 158.4 | 95.5 | 111.5 | 156.9 |
| MNX weak | zero | 115.8 | 159.8 | 97.0 | 111.4 | 159.1 |
| MNX strong | zero | 114.4 | 159.8 | 97.0 | 111.4 | 158.0 |
| MNXB weak | zero | 113.0 | 158.4 | 95.5 | 111.5 | 154.6 |
| MNXB strong | zero | 117.1 | 161.2 | 98.4 | 112.5 | 163.4 |
| MAX weak | one | 117.1 | 163.9 | 97.0 | 112.5 | 163.4 |
| MAX weak | zero | 130.1 | 184.8 | 107.8 | 122.4 | 197.8 |
| MAX strong | zero | 113.0 | 157.1 | 94.0 | 110.3 | 154.6 |
| MAXB weak | one | 127.3 | 181.2 | 105.3 | 121.5 | 192.5 |
| MAXB weak | zero | 118.4 | 166.5 | 99.8 | 114.6 | 166.8 |
| MAXB strong | zero | 113.1 | 157.1 | 94.0 | 110.4 | 154.6 |

Widths are in ps. The write-one column of every shift left out of the table stays within
2.2 ps of the unshifted cell, about the bisection's resolution.

The access device of the falling node is the weak device of the screen: MAX when X is
written to 0 (MAXB when X is written to 1, and MAY and MAYB in the Y half). Its 2-sigma
weak shift lengthens the write by 11 to 40 ps, far more than any pull-up or pull-down. Its
4-sigma shift is 4 x 57.3 mV = 0.229 V, a threshold increase.

## The weak cell against the codes

The weak_code bench bisects the unshifted cell and the cell with MAX 0.229 V weak,
measures every code's width at the far cell's word-line pin in the write deck, and prints
the code that the weak cell's critical width implies (the highest code at or below 10
whose width is under it, -1 for none) and its distance above the unshifted cell's. Both
are stretch rows (weak_cell_code, weak_cell_steps). The table comes from the same
`signoff run` of commit afef66e.

| Corner | Unshifted cell | 4-sigma cell | Code 0 width | Implied code | Codes above the unshifted cell |
|---|---|---|---|---|---|
| tt | 115.8 ps | 154.0 ps | 147.5 ps | 0 | 1 |
| ss_cold | 159.8 ps | 232.7 ps | 120.1 ps | 1 | 1 |
| ff_hot | 97.0 ps | 123.3 ps | 147.1 ps | -1 | 0 |
| sf_cold | 111.5 ps | 135.9 ps | 135.8 ps | 0 | 1 |
| fs_hot | 158.0 ps | 289.5 ps | 144.4 ps | 2 | 2 |

The goal is met at four corners and missed at ff_hot, where the cell writes fast (the
unshifted cell needs 97 ps) and the weak shift adds only 26 ps, 24 ps short of code 0.
At sf_cold the 4-sigma cell clears code 0 by only 0.1 ps.

## Trial sizes

The pull-up width was chosen on the drawn cell. Each trial below is `signoff sim
signoff/yamtac.toml weak_code --samples 0` at the five corners and at ss, 85 C, 1.62 V
(`--corner ss_cold --at temp=85`), on the drawing of commit 857135e with its pull-up
width changed in both the layout and the schematic, and the loads' wiring of the first
drawing, within 2% of the present one. Each cell gives the unshifted cell and the 4-sigma
cell (MAX 0.229 V weak) in ps.

| Pull-up | tt | ff_hot | sf_cold | fs_hot | ss, 85 C, 1.62 V |
|---|---|---|---|---|---|
| 0.84/0.15 | 121.1 / 166.4 | 101.3 / 132.5 | 115.2 / 138.9 | 180.0 / 538.9 | 203.3 / 408.7 |
| 0.75/0.15 | 115.9 / 154.1 | 97.1 / 123.4 | 111.6 / 136.0 | 158.1 / 289.7 | 188.8 / 326.4 |
| 0.7/0.15 | 111.8 / 147.6 | 94.1 / 118.8 | 110.5 / 133.2 | 149.0 / 245.2 | 182.6 / 296.8 |

A wider pull-up fights the access device harder, so the 4-sigma cell moves toward the
write's pole at fs_hot and at ss, 85 C, 1.62 V. At 0.84 um the 4-sigma cell at fs_hot
needs 80% of code 10, and with the first drawing the 30-sample ratio there was 2.0. At 0.7 um the 4-sigma cell at
sf_cold writes within code 0, and the screen would see it at fewer corners. With 0.75 um
the 30-sample ratio is 2.75 at the binding condition and the 4-sigma cell fails inside
the code range at four corners.
