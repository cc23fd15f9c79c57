# Search energy

The specification holds a search with every row missing by one bit to 12 pJ at the
typical corner. The energy bench (`benches/energy.sp`, typed out by
`scripts/gen_benches.py`) runs the whole macro through three such searches at the
datasheet's clock (5 ns period, 3.5 ns high) and integrates the supply current of the
second cycle, from one rising clock edge to the next, so the figure is the search and
the precharge that restores what it discharged.

## How the bench splits the energy

The bench uses `yamtac_energy` (`spice/yamtac_energy.spice`), a copy of the macro in
which each group of blocks has a supply pin of its own. Each pin gets its own source
at VDD, so the charge of every group is read alone and the total is their sum. The
input pins are driven by kit buffers on a separate bench supply, so the energy of
charging the macro's input gates is counted with the driver outside the macro, as for
any macro pin.

| Group | Figure | Blocks |
|---|---|---|
| search lines | `energy.search_lines_pj` | the 17 sl_driver and the SEN tree (search_enable) |
| matchlines | `energy.matchlines_pj` | precharge, keeper and keeper inverter of the 16 ml_sense |
| sense amplifiers | `energy.sense_amps_pj` | the 16 matchline sense_amp |
| replica | `energy.replica_pj` | ml_replica, including the SAE_ML driver |
| VREF | `energy.vref_pj` | vref |
| pulse generator | `energy.pulse_gen_pj` | pulse_gen |
| control | `energy.control_pj` | control (clock phases, PRE_B, code select) and decoder |
| word-line drivers | `energy.wordline_drivers_pj` | the 16 wl_driver |
| columns | `energy.columns_pj` | the 16 col_io (bitline precharge, write drivers, read sense) |
| array | `energy.array_pj` | supply of the cells' storage latches |

`energy.search_energy_pj` is the total and `energy.without_pulse_gen_pj` the total
less the pulse generator.

Two parts of the copy differ from the macro, to keep the run small. The sense
amplifier of each ml_sense sits on its own supply pin (`ml_sense_split`, the device
lines of ml_sense with the sense_amp instance moved to VDD_SA). Rows 0 to 14 are
searched rows (`tcam_row_search`): the four compare devices of every cell, copied from
the tcam_cell netlist, with their data gates tied to the stored levels, the drawn
cells' matchline and search-line wiring (`scripts/cell_wiring.py`), `wl_gates_16` on
the word line, and `bitline_drains_15` on every bitline in place of the access
devices. Row 15 is whole cells. We leave the rest out because in
a search the storage latches, word lines and bitlines of those rows do not move.
`tests/test_energy_bench.py` checks that the committed copy still matches the leaf
netlists.

## Results

The first cut's column was run with this bench (`signoff sim signoff/yamtac.toml energy
--corner tt`) on a scratch copy of the first cut's tree (its own schematic leaf cells,
with SEN fed straight from the control), because the first cut's bench integrated 5.2 ns
and printed only the total (22.6 pJ). The other column comes from the energy bench in
`signoff run signoff/yamtac.toml` on commit afef66e, with the drawn cell.

| Group | First cut (pJ) | Now (pJ) | Plan's budget (pJ) |
|---|---|---|---|
| search lines | 5.57 | 3.45 | 3 |
| matchlines | 4.06 | 3.09 | 2.5 |
| sense amplifiers | 1.84 | 1.83 | 1 |
| replica | 1.02 | 0.99 | 0.8 |
| VREF | 0.05 | 0.05 | 0.1 |
| pulse generator | 8.04 | 2.06 | 0.7 |
| control | 0.51 | 0.31 | |
| word-line drivers | 0.001 | 0.001 | |
| columns | 0.010 | 0.010 | |
| array | 0.00 | 0.00 | |
| total | 21.10 | 11.79 | 10 |
| total less the pulse generator | 13.06 | 9.73 | 9.3 |

The bench steps at 20 ps. At 100 ps, as the first cut's bench did, the search lines'
fast edges came out 15% high (3.78 pJ), while a 10 ps step gave within 0.3% of the
20 ps figures.

The 4.8 pJ that the first cut left outside the search path and the mirror was not
control, word-line drivers, columns or array: those four groups add up to 0.52 pJ. It was mostly the
pulse generator, whose mirror takes 8.0 pJ in one cycle rather than the 5.4 pJ
assumed, and the sense amplifiers, which take 1.8 pJ rather than 0.9. Of the 0.52 pJ,
control is the largest group, and most of its share was the SEN buffer, which now
belongs to the search lines' tree. Control is left with 0.31 pJ.

The search energy row is met with 11.79 pJ. The pulse generator takes 2.06 pJ in this
cycle, against 0.72 pJ in the pulse bench's cycle without a pulse, and the difference is
not traced yet (`signoff/pending`, energy_pulse_gen).

## What changed in the search path

- **Search lines.** SEN now comes from one tree (`search_enable` in
  `spice/control.spice`, a buf_8 into all 17 drivers) instead of two inverters inside
  every driver. Each driver is a two-high NAND (pfet 0.6, nfets 2.0) and an output
  stage of W 10 over 1.5, down from W 12 over 5. A search swings the SEN tree, one
  NAND output and one search line per column. The output stage is as small as the
  100 ps edge at ss_cold allows: with W 6 over 1.5 and NAND nfets of 1.2 the far-row
  edge was 120 ps there (`doc/failures/sl_driver-edge-after-shrink.md`).
- **Compare devices.** The four compare devices of tcam_cell are W 0.5 instead of
  0.84. That takes about 40% off every search-line gate and off the drains and mid
  nodes on every matchline. The search time at ss_cold rose from 1.45 to 1.60 ns
  with them, on the schematic search path of that time.
- **Discharge stop.** SEN falls once SAE_ML fires, so the search lines drop and a
  missing matchline stops discharging. In the search bench at tt (the signoff deck
  rerun in plain ngspice with more nodes saved) the search lines fall about 0.6 ns
  after SAE_ML, 0.35 ns of it in the SEN tree, when a single-miss line is already
  near 0.07 V. The stop still saves 0.51 pJ on the matchlines and 0.03 pJ on the
  replica: with the SAE_ML input of the SEN gate tied high (the signoff energy deck
  at tt rerun in plain ngspice) the matchlines take 3.53 pJ and the total less the
  pulse generator is 10.05 pJ. Most of it is a fight at the clock's falling edge:
  without the stop the search lines are still high when CLK falls, and in that run
  a search line was still at 0.67 V when PRE_B had reached 0 V, so precharge and
  stacks conducted together. The matchlines drew 0.46 pJ more in the 0.5 ns after
  the clock fell than with the stop. The rest of the matchline group's drop comes
  from the narrower compare devices. The search bench shows that every
  line is back at VDD in time: search 3 is a match right after the miss, after the
  minimum low time of 1.5 ns.
- **Replica detector.** The detector trips near half VDD (pfet 4 against nfet 1.5),
  so SAE_ML comes about twice the slowest single-miss crossing after the search-line
  edge (2.1 at tt) instead of 2.7 to 3.4 times.

## Cost of the run

The bench takes 66 s of CPU at tt. Its netlist holds 5,440 MOS instances (col_io alone
1,792, the searched rows 990, ml_sense 464), and the run held 4.2 GB, over the 2.5 GB
that each run should stay under. The next step is a lighter column periphery for the
energy bench, since col_io does not move in a search.
