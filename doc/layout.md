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

The cell is 7.2 um along the word line by 5.4 um along the bitlines (38.88 um2). The X
half is drawn on the left and the Y half is the same drawing mirrored about the vertical
centre line, so the two halves match device for device. The device widths are the
variables `pullup_width`, `pulldown_width`, `access_width` and `compare_width` at the top
of the `tcam` namespace, and they must be changed together with the W of
`xschem/tcam_cell.sch`. The drawing passes DRC and LVS with pull-ups from 0.6 to 0.84 um
and access devices of 0.42 and 0.5 um.

Going up a half, the compare stack (match-line contact, gate X, gate SLB, VSS contact)
sits under the ML rail, 0.27 um below the pull-downs, and its search-line gate is
contacted below it, straight under its metal2 line. Above it, each pull-down shares one
diffusion with its access device: the access devices use the top 0.42 um of the 1.2 um
pull-down diffusion, which reaches out to the bitline contacts under BLX and BLXB. The
pull-ups stand 0.61 um higher, across a gap under the WL rail, with the n-tap strip under
the VDD rail. Gate XB and gate X are 0.73 um apart, either side of the shared VSS and VDD
sources, and gate X runs on down through the compare stack. The substrate tap is at the
cell's centre under the VSS rail, and the n-well runs across the full width from
y = 3.33 um up to the top edge.

Each storage node has one contact at each edge of the gap and a local-interconnect strap
straight across it. The pull-up drain is contacted right beside its gate, so it is
0.285 um long (0.214 um2 at W = 0.75 um), within the schematic's W x 0.29 um. The n-side
contact and the strap stand 0.09 um further out, away from the other node's gate contact.
Each source has a single contact at the far edge from the gap.

Both gate contacts sit on one row in the gap, because only one row fits: a poly contact
needs 0.19 um to n diffusion but 0.235 um to p diffusion, so the row is 0.275 um above
the pull-downs (failure note "tcam_cell: gate contacts too close to the pull-ups"). XB
reaches its gate along a row over the top of the pull-downs and X reaches its gate along
a row over the foot of the pull-ups, each crossing the other inverter's gate. The
word-line gates are contacted at the ends of the same row, outside the straps.

Local wiring is in local interconnect. Metal1 carries the four rails and the via pads of
the vertical lines, metal2 carries the bitlines and search lines, and nothing is drawn
above metal2. The devices are drawn 0.3 um above the lower edge, so rows can be stacked
either way up.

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

tcam_cell is listed in both configurations, and `signoff run signoff/ml8.toml --only
drc,lvs` passes DRC (Magic's full rules and the kit's KLayout deck) and LVS on it: 16
devices with the schematic's sizes and all ten ports match `build/xschem/tcam_cell.spice`.
Magic's full rules with Euclidean spacing also find no error in two flattened copies side
by side, stacked directly, or mirrored about their common edge.

### Wiring capacitance

`signoff extract signoff/yamtac.toml tcam_cell` extracts a lone cell with no neighbours,
capacitance only, into `build/extracted/tcam_cell.spice`. The wiring capacitance of a net
is the sum of its Cw entries there:

| Net | Wiring capacitance (fF) |
|---|---|
| WL | 2.15 |
| ML | 1.55 |
| SL, SLB | 1.26 each |
| BLXB, BLYB | 1.14 each |
| BLX, BLY | 0.82 each |
| X, Y | 0.75 each |
| XB, YB | 0.70 each |

Every bench simulates the extracted cell, which carries this wiring itself, so the
levels put no wire estimate on a line where it crosses a drawn cell. The calibrated
loads that stand for cells carry the same figures (`scripts/cell_wiring.py`,
`spice/loads.spice` and the write deck), and the calibration rows hold them against
drawn cells. BLXB and BLYB carry more than BLX and BLY because they run beside the
search lines. The storage nodes split as follows:

| Node | Other node | VSS | VDD | WL | Own bitline | Search line | Rest |
|---|---|---|---|---|---|---|---|
| X | 0.247 | 0.157 | 0.136 | 0.129 | 0.037 | 0.033 | 0.015 |
| XB | 0.247 | 0.153 | 0.092 | 0.130 | 0.027 | 0.028 | 0.024 |

About 0.75 fF is what this floor plan allows. Each node crosses the gap under the WL rail
twice, once in its strap and once in the gate line that it drives. The gate contacts are
0.27 by 0.33 um poly pads under the same rail, 0.21 um apart, and each costs about
0.13 fF, and the rows that cross the other inverter's gate add about 0.1 fF a node. A
larger cut would need the gap clear of the word line, which means raising the n devices
above the WL rail and moving the compare stack up with them, at the cost of longer
matchline and search-line wiring.

## ml_sense and sense_amp

`layout/ml_sense.tcl` draws both cells and saves them as `build/layout/sense_amp.mag`
and `build/layout/ml_sense.mag`, where ml_sense holds sense_amp as a subcell. A script
that sources it with `layout_library` set gets `draw_ml_sense`, which draws both. The
kit's SRAM library has a cell of its own called sense_amp on Magic's search path, so the
script takes that folder off the path before it creates or reads ours.

Both cells are 5.4 um tall, the row pitch, with VSS on a 0.48 um metal1 rail along the
bottom edge and VDD on one along the top edge. The nMOS devices stand on the VSS rail
and the pMOS devices hang from the VDD rail, with a 1 um band between them for the poly
contacts. The n-well runs from y = 2.7 um to 0.05 um above the top edge. Substrate and
well taps sit under the rails at both ends of each cell and beside the input pair. A
column of these cells stacks mirrored about the rails, VDD against VDD and VSS against
VSS: two copies mirrored about either rail have no error under Magic's full rules. The
same way up they do not fit, because the n-well of one cell then lies 0.19 um from the
nMOS devices of the next.

ml_sense is 22.86 um wide. From the left edge it holds a tap, the precharge device
XMPRE, the long keeper XMKEEP and the inverter XMFBP/XMFBN that drives the keeper's gate
KEEP_B from the matchline, and then sense_amp at x = 4.41 um. sense_amp (18.45 um) holds,
from the left, the tail XMTAIL with the four SAE reset devices above it, the input pair
between its two dummies, the S inverter, the cross-coupled latch, the R inverter, the
NOR set-reset latch and the output inverter.

The input pair is one nMOS diffusion strip of four 2 um by 0.3 um fingers in the order
XMINP, XMINN, XMINN, XMINP (A B B A), so the two devices share one centroid. The strip
reads DN, INP, TAIL, INN, DP, INN, TAIL, INP, DN: the tail is on the two shared
sources, DN on the two ends and DP in the middle. The DP region is drawn 0.56 um long,
twice the DN end regions, so that DN and DP have the same diffusion area. Each end of
the strip has a dummy gate of the same size on a diffusion of its own, 0.27 um away,
with its source, drain and gate all on VSS. LVS drops the two dummies as shorted
devices. We first drew the dummies in the strip itself, where their source and drain
are the strip's DN ends, and that loaded DN alone (failure note "sense_amp: input pair
dummies on DN"). The latch nMOS pair XMLN and XMLP are
mirror images in two diffusions, sharing their gate lines with the latch pMOS pair
XMPN and XMPP above them, and the two reset pairs and the S and R inverters are mirror
images too.

Local interconnect carries the device contacts, the cross-coupling of the latch and
the short gate connections. Metal1 carries the rails and the horizontal tracks: DN and
DP run side by side from the reset devices to the latch, between two lines of TAIL, so
that both see the same neighbours, and LN, LP, Q and QB have tracks of their own.
Metal2 carries the vertical connections, S and R to the NOR latch, and the ports.
Nothing is drawn above metal2.

| Cell | Port | Layer | Position (um) |
|---|---|---|---|
| ml_sense | ML | metal1, left edge | y = 0.85 to 1.15, level with the cell row's ML rail |
| ml_sense | PRE_B | metal2, top edge | x = 1.16 |
| ml_sense | SAE_ML | metal2, top edge | x = 6.48 |
| ml_sense | VREF | metal2, top edge | x = 10.695 |
| ml_sense | MATCH | metal2, right edge | y = 2.94 |
| both | VDD | metal1 rail, full width | y = 4.92 to 5.40 |
| both | VSS | metal1 rail, full width | y = 0 to 0.48 |
| sense_amp | INP | metal2, bottom edge | x = 5.275 |
| sense_amp | INN | metal2, top edge | x = 6.285 |
| sense_amp | SAE | metal2, top edge | x = 2.07 |
| sense_amp | OUT | metal2, right edge | y = 2.94 |

In ml_sense the matchline reaches INP along the bottom edge on metal2, and PRE_B,
SAE_ML and VREF are vertical metal2 lines that join those of the next ml_sense in a
mirrored column. Its ML port is level with the cell row's ML rail, but its VSS rail is
not level with the cells' (y = 1.40 to 1.80), so ml8 joins the two with a strap (see
below).

With both cells listed in ml8's configuration during their design, `signoff run
signoff/ml8.toml --only drc,lvs` passed DRC (Magic's full rules and the kit's KLayout
deck) and LVS on both cells: 25 devices in sense_amp and 29 in ml_sense
match `build/xschem/sense_amp.spice` and `build/xschem/ml_sense.spice` in kind, size and
wiring, with all ports, after the fingers are merged and the two dummies dropped. The
run takes 4 s. `signoff extract signoff/ml8.toml sense_amp ml_sense` writes the
extracted netlists (30 devices in sense_amp, the dummies included) and gives this
total wiring capacitance for the main nets of ml_sense:

| Net | Capacitance (fF) |
|---|---|
| TAIL | 6.23 |
| ML | 4.69 |
| LN, LP | 4.52, 4.48 |
| DN, DP | 4.43, 4.27 |
| QB, Q | 2.73, 2.08 |
| S, R | 2.17, 1.76 |
| SAE_ML | 1.77 |
| KEEP_B | 1.16 |
| VREF | 1.10 |
| MATCH | 0.76 |
| PRE_B | 0.68 |

The extracted sense_amp has a systematic offset. The sense offset bench
(`benches/sense_offset.sp`), run in plain ngspice at tt (1.8 V, 27 C) with no mismatch
and with `build/extracted/sense_amp.spice` in place of the schematic, gives +8.4 mV
against -0.01 mV for the schematic: INP must be 8.4 mV above INN before OUT goes high.
For the matchline this means a missing row is flagged 8.4 mV before its matchline
reaches VREF, which is the safe direction for the race against SAE_ML. Most of it comes
from DN's larger wiring capacitance to VSS (0.61 fF against 0.29 fF for DP), which is
spread over the strip's ends, the dummies and the VSS rail: with the two made equal in
the extracted netlist the same run gives 1.7 mV. How the offset was brought down from
over 100 mV is in the failure note "sense_amp: systematic offset of the drawn cell".

With a 50 mV input the same deck gives 381 ps from SAE to a falling OUT for the
extracted cell against 280 ps for the schematic. These figures come from plain ngspice
runs, not from signoff, and no bench of the project simulates the extracted sense_amp
on its own. The drawn sense amplifier is simulated with the rest of ml8 in the ml8 bench below.

## ml8

`layout/ml8.tcl` draws both leaf cells with their own procs, places eight tcam_cell side by
side at the 7.2 um pitch and ml_sense 1.0 um to the right of the last cell, and writes
`build/layout/ml8.mag` with its subcells (`make layout`). The cells join their word line,
matchline, rails and n-well by abutment. In the 1.0 um gap the matchline and VDD run
straight across on metal1, the n-well is filled, and VSS steps down from the cells' rail
(y = 1.6 um) to ml_sense's bottom rail on a metal2 strap that crosses under the matchline.
The block is 58.6 um plus ml_sense's 22.86 um, 444.0 um2 in all.

ml8's ports are labelled in its top cell, each over the port of the same name in a placed
cell (the leaf scripts record every port they draw): WL, ML, VDD and VSS over the first
cell's metal1 rails, each bitline and search line over its own cell's metal2 line, and
PRE_B, SAE_ML, VREF and MATCH over ml_sense's. The gap's rails take their heights from
tcam_cell's script. `doc/ml8_layout.png` is drawn by
`scripts/plot_layout.py` from `build/layout/ml8.gds` (n-well, diffusion, poly, local
interconnect, metal1 and metal2).

`signoff run signoff/ml8.toml --only drc,lvs` passes DRC (Magic's full rules and the kit's
KLayout deck) and LVS: 213 devices, with the dummies, match `spice/ml8.spice` uniquely.
Extraction is capacitance only. The planted fault `tests/faults/tcam_cell_swapped_search_lines.patch`
gives each half of tcam_cell the other half's search line, and LVS fails on it.

### Extracted search time

The ml8 bench is the search bench with row 15 built as ml8 plus columns 0 to 7 as
schematic cells with estimated wires (`tcam_row_ml8` in `spice/row.spice`). The search
misses by one bit in column 0, the far end of the matchline from the sense amplifier.
Because ml8 is simulated from its flat extracted netlist, the bench sets the stored
states of its cells by their flat names (`xcell0_x`). Figures from
`signoff sim signoff/ml8.toml ml8 --corner CORNER --samples 0` on the extracted ml8:

| Corner | Search time (ns) | Strobe ratio | Match margin (mV) | Flag errors |
|---|---|---|---|---|
| tt | 1.122 | 1.86 | 731 | 0 |
| ss_cold | 1.778 | 1.86 | 377 | 16 |
| ff_hot | 0.850 | 1.71 | 793 | 0 |
| sf_cold | 1.321 | 2.21 | 448 | 0 |
| fs_hot | 1.058 | 1.53 | 794 | 0 |

At ss_cold every flag is still high 50 ps before CLK falls at the end of the missing
search and low 1.45 ns into the precharge, so all 16 rows count one error. The search
bench runs at the datasheet's minimum high time of 3.5 ns, and here the control block's
kit cells are simulated from their extracted layouts, which delays the control phases by
about 0.5 ns: the last flag falls 0.12 ns after CLK. The datasheet gives the outputs as
valid 0.5 ns after CLK falls, which this meets. No row of ml8's configuration judges the
flags.

The limit is 3.0 ns. The schematic row gave 1.021 ns at tt, so the drawn matchline with
its sense amplifier costs about 0.1 ns there. The search rows of `signoff/yamtac.toml`
run the same deck on the same extracted row, but that configuration simulates the kit's
standard cells from their schematics where ml8's simulates them from their extracted
layouts. The control phases then differ a little, which shows at the cold corners: the
match margin at ss_cold is 656 mV there against 377 mV here, while the search times
agree within 0.4%.
