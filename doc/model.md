# Failure model

`yamtac/model.py` maps the threshold shifts of a cell's devices to its critical write
width, and from there to a failure rate per cell at a pulse width. We fit it at each
corner from the write deck (`spice/write_deck.spice`), the same far cell, word-line
driver, column and pulse generator that write_margin bisects, so the model and the
write_margin row see the same cell.

## Form

A write flips one half's node down and the other node of that half up. We describe
each half in the frame of its falling node, with six roles: the falling node's access
device, pull-up and pull-down, and the rising node's. A device's shift r is counted in
its own threshold sigma (`scripts/device_sigma.py`, in `yamtac/cell_bench.py`), with
plus raising the threshold's magnitude. The shifts add up to a write margin

    m = sum over roles of (a_i r_i + b_i r_i^2),   a_access = 1

so m is counted in sigma of the falling node's access device, and the critical width is

    T_fall = t0 + scale / (pole - m)

The width grows without bound as m reaches the pole, where the pull-up wins and the
cell cannot be written at any width. A half's rising-node write is the same function
of the swapped frame (the other access device in the access role, and so on), times
rise_ratio, the ratio of the unshifted cell's two widths. X and Y share one fit because
Y is drawn as the mirror of X. A write's critical width is the larger of its two halves,
and a cell fails at a width when any of its four half-directions does.

## Fit

The bench (`python3 -m yamtac.model bench`, `benches/model_write.sp`) runs one ngspice
process over a table of points. Each point alters the DC sources in series with the
gates of a bench-made copy of the cell and bisects one write on the settled state of the
halves it judges. The fit uses 14 points, all on X:

| Point | Bracket |
|---|---|
| unshifted, X falling | 0.5 ps |
| access device at plus and minus 2 sigma | 0.5 ps |
| each other role at plus and minus 2 sigma | 2 ps |
| unshifted, X rising (rise_ratio) | 0.5 ps |

The access device's three widths fix t0, scale and the pole in closed form (a hyperbola
through three points). Their brackets are 0.5 ps because the pole comes from their
second difference, about 13 ps at ss_cold, which the 2 ps brackets of the first version
moved enough to shift the pole from 6.6 to 7.0 sigma between two runs, and the 4-sigma
prediction with it from 5.7% to 10.1% off. Each other role's two widths are read back as
margins through the same hyperbola, and give a_i and, where the second difference of
the widths exceeds twice the bisection's 2 ps, b_i. Every width is the middle of its
final bracket.

## Held-out points

After the fit, the bench predicts six more points and only then bisects them, judged on
both halves as write_margin judges a write:

1. the 4-sigma shift (over all twelve devices) that lengthens some half's write most,
   which is mostly the falling node's access device,
2. MAY +3, MPY -1.5 and MNYB -1 sigma, a Y-half write,
3. MAXB +3, MPXB -1 and MNX -1 sigma, a rising X node,
4. MAX and MAYB -3 sigma, a fast cell whose write is set by the unshifted halves,
5. and 6. two random cells, every device at 1.5 sigma times a normal draw (seeds 7 and 8).

`model.tcrit_error_pct` is the worst relative error over the six, against the
specification's 15%. The figures below come from `signoff run signoff/yamtac.toml` on
commit afef66e (drawn cell).

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Unshifted cell, X falling (ps) | 114.6 | 159.0 | 96.1 | 111.0 | 157.9 |
| Pole (sigma) | 15.4 | 9.7 | 17.8 | 22.5 | 7.8 |
| 4-sigma point, transistors / model (ps) | 155.9 / 153.3 | 239.3 / 236.2 | 124.6 / 124.7 | 135.9 / 135.5 | 314.3 / 295.1 |
| Worst error (%) | 1.66 | 1.31 | 1.66 | 0.74 | 6.11 |
| Failures per cell at code 10 (ppm) | 3e-29 | 5e-8 | 5e-41 | 7e-69 | 0.0036 |

At fs_hot, where the access device's pole is closest, the model is 6.1% short at its
4-sigma point. It has not been checked past 4 sigma (listed in `signoff/pending` as
model_tail), so the rate at code 10 there is not backed in the tail.

## Failure rate

`failure_probability` samples the twelve shifts from a mixture of unit normals centred
on the most probable failure point of each half-direction (found by the HL-RF
iteration on the margin), weights each sample by the ratio of the standard normal
density to the mixture's, and counts a sample as failing when any half-direction's
margin reaches its threshold at that width. The bench uses 20,000 samples with seed 1.
The test `test_linear_model_has_the_known_tail` checks it on a linear model, four
independent halves failing past 4 sigma, against the exact 1.27e-4.

## Read stress

For the code-15 read stress, `benches/model_read.sp` reads the far cell (X holding 1)
with a code-15 pulse in the write deck and takes the peak of the low node XB. A
self-biased copy of the inverter that XB drives (MPX and MNX, input tied to output)
gives the trip point. Both move linearly with the four devices involved, each shifted by
plus and minus 2 sigma, so the margin (trip point less bump) is Gaussian and the flip rate
per cell is twice its tail, one low node in each half. This static criterion ignores the
droop of the high node and the bitline's fall during the pulse. The margin is 568 to 810
mV, 42 to 57 sigma, at the five corners, so no flip is predicted. The read_disturb bench,
which runs the transient read on 30 mismatch samples at ff_hot, sees none either.

## Screen against the model

`python3 -m yamtac.model screen` fits the model at tt, draws the twelve shifts of every
cell of 16 rows from a normal distribution (seed 2026), plants a weak access device in
rows 3, 7 and 11 (8, 10 and 9 sigma), one past the pole in row 13, and strengthens every
access device of row 9 by 1.5 sigma. It measures the 16 code widths in the write deck,
runs the controller in Icarus against the behavioural macro model with those critical
widths and a random starting content, and counts the rows whose reported code differs
from the model's first failing code (`screen_model.row_mismatches`), and whether the
summary output agrees with the rows at or above the limit code 2
(`screen_model.summary_errors`).
