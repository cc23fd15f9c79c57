# tcam_cell's first drawing under Magic's full rules

The first drawing of the cell had 26 errors under Magic's full rules, of three kinds.

- Local interconnect spacing (li.3) of 0.165 um between each storage gate contact and the
  cross-coupling rows above and below it. The li over a poly contact is 0.34 um long (the
  0.17 um cut and 0.085 um on each side), and the rows had been placed for 0.33 um.
- Poly width (poly.1a) beside each word-line gate contact, where the gate line ended 0.04
  um inside its contact pad and left a narrow step.
- N-well overlap of the n-tap (diff/tap.10) at the cell's side edges, where the n-tap
  strip started 0.135 um from the edge against the 0.18 um that a lone cell needs.

The cross-coupling rows now lie 0.17 um from the contacts, and the pull-down source and
pull-up source contacts were shortened to keep 0.17 um to those rows. Each word-line gate
line now runs to the top of its contact pad, and the n-tap strip starts 0.18 um from each
side edge. The cell then had no error in Magic, and `signoff run signoff/ml8.toml --only
drc,lvs` passed DRC and LVS.
