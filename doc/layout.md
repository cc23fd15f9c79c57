# Layout

The drawn block is ml8, one matchline of eight cells with its sense amplifier. Every
layout is a Magic Tcl script in `layout/` that paints its own rectangles through the
procs in `layout/devices.tcl` (a MOS strip with its contacts, taps, contacts and vias,
port labels, and a shift and mirror transform). The scripts write `.mag` files into
`build/layout/`, which is not committed. Each one is run from the project root, for
example:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tcam_cell.tcl
```

A script that sets `layout_library` before it sources a block's file gets that block's
procs (`draw_tcam_cell`) without the build.

## tcam_cell

The cell is 7.2 um along the word line by 5.4 um along the bitlines (38.88 um2), the
pitch that the wire estimates of the schematic assume. The X half is drawn on the left
and the Y half is the same drawing mirrored about the vertical centre line, so the two
halves match device for device. Going up a half, the compare stack (match-line contact,
gate X, gate SLB, VSS contact) sits under the ML rail, and its search-line gate is
contacted below it, straight under its metal2 line. Above it, each pull-down shares one
diffusion with its access device: the access devices use the top 0.42 um of the 1.2 um
pull-down diffusion, which steps out 0.25 um from the pull-down gates. The
cross-coupling is made in local interconnect in the gap between the n and p devices,
where both storage gates are contacted on one row. XB reaches gate XB from below and X
reaches gate X from above, and the word-line gates are contacted at the ends of the same
row under the WL rail. The pull-ups sit above the gap, with the n-tap strip under the VDD
rail. Gate X is one poly line from the compare stack up through both inverters. The
substrate tap is at the cell's centre under the VSS rail, and the n-well runs across the
full width from y = 3.33 um up to the top edge.

Local wiring is in local interconnect. Metal1 carries the four rails and the via pads of
the vertical lines, metal2 carries the bitlines and search lines, and nothing is drawn
above metal2. The devices are drawn 0.3 um above the lower edge, so rows can be stacked
either way up: Magic finds no error in two cells stacked directly or mirrored about
their common edge.

| Port | Layer | Position (um, centre) | Width (um) |
|---|---|---|---|
| ML | metal1, full width | y = 1.00 | 0.30 |
| VSS | metal1, full width | y = 1.60 | 0.40 |
| WL | metal1, full width | y = 3.175 | 0.35 |
| VDD | metal1, full width | y = 4.85 | 0.40 |
| BLX | metal2, full height | x = 0.68 | 0.20 |
| SLB | metal2, full height | x = 2.49 | 0.20 |
| BLXB | metal2, full height | x = 2.92 | 0.20 |
| BLYB | metal2, full height | x = 4.28 | 0.20 |
| SL | metal2, full height | x = 4.71 | 0.20 |
| BLY | metal2, full height | x = 6.52 | 0.20 |

Cells placed side by side at a pitch of 7.2 um in the same orientation join their rails
and n-wells by abutment. The nearest shapes of two such cells are their n-tap
diffusions, 0.36 um apart, and BLY of one cell lies 1.36 um from BLX of the next, centre
to centre.

`signoff run signoff/ml8.toml --only drc,lvs` passes DRC (Magic's full rules and the
kit's KLayout deck) and LVS on tcam_cell: 16 devices with the schematic's sizes and all
ten ports match `build/xschem/tcam_cell.spice`. Two abutted copies, flattened from
Magic's GDS and checked with Magic's full rules and Euclidean spacing, have no error.
`signoff extract signoff/ml8.toml tcam_cell` gives the total wiring capacitance of each
net of a lone cell, with no neighbours:

| Net | Capacitance (fF) |
|---|---|
| WL | 2.17 |
| ML | 1.55 |
| SL, SLB | 1.23 each |
| BLXB, BLYB | 1.16 each |
| BLX, BLY | 0.84 each |
| X, Y | 0.84 each |
| XB, YB | 0.78 each |

The schematic's wire estimate is 1.44 fF a cell for the word line and the matchline and
1.08 fF for a bitline or search line. The drawn word line is 0.7 fF above its estimate,
and the other lines are within 0.25 fF of theirs.

## ml8

`layout/ml8.tcl` draws both leaf cells with their own procs, places eight tcam_cell side by
side at the 7.2 um pitch and ml_sense 1.0 um to the right of the last cell, and writes
`build/layout/ml8.mag` with its subcells (`make layout`). The cells join their word line,
matchline, rails and n-well by abutment. In the 1.0 um gap the matchline and VDD run
straight across on metal1, the n-well is filled, and VSS steps down from the cells' rail
(y = 1.6 um) to ml_sense's bottom rail on a metal2 strap that crosses under the matchline.
The block is 58.6 um plus ml_sense's width, 445.4 um2 in all.

ml8's ports are labelled in its top cell: WL, ML, VDD and VSS on the cells' metal1 rails at
the driver end, each bitline and search line on its own metal2 line over its cell, and
PRE_B, SAE_ML, VREF and MATCH over ml_sense's own labels. `doc/ml8_layout.png` is drawn by
`scripts/plot_layout.py` from `build/layout/ml8.gds` (n-well, diffusion, poly, local
interconnect, metal1 and metal2).

`signoff run signoff/ml8.toml --only drc,lvs` passes DRC (Magic's full rules and the kit's
KLayout deck) and LVS: 213 devices, with the dummies, match `spice/ml8.spice` uniquely.
Extraction is capacitance only. The planted fault `tests/faults/ml8_swapped_search_labels.patch`
puts the SL and SLB labels on each other's lines, and LVS fails on it.

### Extracted search time

The ml8 bench is the search bench with row 15 built as ml8 plus columns 0 to 7 as
schematic cells with estimated wires (`tcam_row_ml8` in `spice/row.spice`). The search
misses by one bit in column 0, the far end of the matchline from the sense amplifier.
The same netlist serves the search rows of `signoff/yamtac.toml`, so they also run on the
extracted matchline. Figures from
`signoff sim signoff/ml8.toml ml8 --corner CORNER --samples 0` on the extracted ml8:

| Corner | Search time (ns) | Strobe ratio | Match margin (mV) | Flag errors |
|---|---|---|---|---|
| tt | 1.115 | 1.86 | 731 | 0 |
| ss_cold | 1.768 | 1.87 | 373 | 0 |
| ff_hot | 0.846 | 1.71 | 804 | 0 |
| sf_cold | 1.315 | 2.21 | 447 | 0 |
| fs_hot | 1.054 | 1.53 | 798 | 0 |

The limit is 3.0 ns. The schematic row gave 1.021 ns at tt, so the drawn matchline with
its sense amplifier costs about 0.1 ns there.
