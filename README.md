# YAMTAC

YAMTAC is a 16-entry by 16-bit ternary CAM macro for the tag lookup of a
processor's translation buffer, designed at transistor level in SKY130 at 1.8 V
(1.62 to 1.98 V, 0 to 85 C). Every entry is compared with the search key in one
cycle and raises its own match flag, and entries are written and read through
bitlines like an SRAM. A test mode lets a production tester shorten the write
word-line pulse one code at a time and find, for each entry, the first code at
which a cell no longer writes. That screens weak cells by their dynamic write
margin (the critical word-line pulse width) rather than by their static noise
margin.

```
          ADDR  CLK SEARCH WRITE READ TEST CODE   IREF         KEY MASK   DATA CARE
            |     |    |     |    |    |    |      |             |          |
        +---v-----v----v-----v----v----v----v--+   |      +------v---+ +----v------+
        | control and decoder (kit logic cells)|   |      |sl_driver | |col_io     |
        +--+------------+---------------+------+   |      | x16 (+1) | | x16       |
           | SEL[15:0]  | TRIG, CSEL    | PRE_B,SEN,SAE_BL+--+-------+ +--+--------+
           |            v               |          v         | SL,SLB     | BLX..BLYB
           |        +---------+   PULSE |   +-----------+    |            |  RX,RY
           |        |pulse_gen|<--IREF  |   |   vref    |    |            |
           v        +---------+         |   +-----------+    |            |
      +----------+       +---------------------------------------------+  +------------+
      |wl_driver |--WL-->| tcam_cell x16 per row, 16 rows              |--| ml_sense   |-> MATCH[15:0]
      |  x16     |       | ML per row                                  |  | x16, VREF  |
      +----------+       +---------------------------------------------+  +------------+
                         | ml_replica (17th row, one stack always on)  |--> SAE_ML
                         +---------------------------------------------+
```

## Results

Every figure below is from the schematic with estimated wire loads; no layout and no
model exists yet. Each was made by `signoff sim signoff/yamtac.toml BENCH --corner CORNER`
on this tree, one bench at one corner, except where a row names another run. The limits
are the specification's; a row marked "not met" stands in `signoff/pending`.

| Row | Limit | Result | Corner | Run (bench) | Status |
|---|---|---|---|---|---|
| function_tt, function | 0 errors | 0 of 512 checks at each corner, rerun after the search-energy changes | all five | function | met |
| search_time | at most 3.0 ns | 1.02 / 1.60 / 0.78 / 1.19 / 0.98 ns | tt / ss_cold / ff_hot / sf_cold / fs_hot | search | met on the schematic; no extracted row yet |
| match_hold | at least 0 mV | 804 mV (worst of a match after a long precharge and a match right after a miss at the 1.5 ns minimum low time) | ff_hot | search | met |
| write_margin | at least 2.0 | worst of 30 samples: 5.48 / 3.50 / 6.97 / 6.39 / 2.83 | tt / ss_cold / ff_hot / sf_cold / fs_hot | write_margin | met |
| write_margin_resolution, write_margin_readback | at most 5 ps; 0 reads | bracket at most 2.0 ps; no read-back at code 10 contradicts the bracket | all five | write_margin | met |
| read_disturb, read_disturb_width | 0 flips; at least 816 ps | 0 flips in 30 samples, highest bump 178 mV; code 15 at 1033 to 1100 ps | ff_hot | read_disturb | met |
| weak_cell_code, weak_cell_steps (stretch) | at least code 0; at least 1 code | 0 / 1 / 0 / -1 / 6; 1 / 2 / 1 / 0 / 5 | tt / ss_cold / ff_hot / sf_cold / fs_hot | weak_code | missed at sf_cold |
| pulse_monotonic | at least 1 ps | 38.82 / 38.06 / 39.45 / 42.49 / 37.29 ps | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | met |
| pulse_accuracy | at most 100% | 56.3 / 61.3 / 53.4 / 55.7 / 52.4% | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | met |
| pulse_history (own row) | at most 100% | 17.2 / 31.2 / 23.2 / 10.6 / 11.5% | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | met |
| pulse_idle_energy (own row) | at most 1 pJ | 0.72 / 0.64 / 0.86 / 0.64 / 0.85 pJ | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | met |
| powerup_width, powerup_vref (own rows) | at most 100%; within 1% | 0.9 / 37.0 / 5.9 / 0.9 / 28.8%; VREF within 0.005% | tt / ss_cold / ff_hot / sf_cold / fs_hot | powerup | met |
| search_energy | at most 12 pJ | 17.55 pJ, of which pulse_gen 8.04 pJ (9.51 pJ without it) | tt | energy (whole macro, one clock period) | not met until pulse_gen's mirror is cut |
| screen_cosim | at most 1 step | 0 steps at each corner (reported none, implied none: the weak cell's critical width, 74 to 96 ps, is below code 0's width); run on the first cut's cell, not rerun since the cell was re-centred | all five | screen | met on the first cut's cell |
| search_mismatch_flags, search_mismatch_strobe | 0 flags; at least 1.3 | 0 flags in 30 samples; strobe ratio at least 3.06 / 2.58 | sf_cold / ss_cold | search, 30 mismatch samples | met |
| model_agreement, screen_model, write_fail_rate | | no figure | | | model not built yet |
| controller rows | | no figure | | | reset test and flow not built yet |

The cell was re-centred after the first cut (pull-ups 0.84/0.15 um and access devices
0.42/0.15 um, so that mismatch moves the critical width), as the document "tcam_cell
sizing" describes. The write_margin, read_disturb and weak_code rows above come from
the re-centred cell. The function, search, search mismatch, energy and screen rows were
made on the first cut's cell and have not been rerun since.

The search bench also gives a strobe margin (SAE_ML time over the slowest single-miss
crossing of VREF, both from the search-line edge) of 1.74 to 2.63, a VREF dip of at
most 38.0 mV, a keeper ratio of at least 8.5, a far search-line edge of at most 87 ps
and no sequence error over the five corners (rows search_strobe_margin,
search_vref_dip, search_keeper, search_line_edge and search_sequence). The energy
bench prints each group's energy beside the total, and `doc/search_energy.md` gives
the split and what changed in the search path to cut it. The pulse
bench drives TRIG and the code lines through the macro's own control cells at the
datasheet's clock, one code per cycle from 0 to 15; its widths per code are plotted in
`doc/pulse_widths.png` (pulse bench, five corners, schematic).

The pulse, power-up and read_disturb rows and write_margin at tt come from the current
pulse_gen (two 40 uA ramps). The function, screen and energy figures and write_margin at
the other four corners were made with the previous pulse_gen (one 640 uA ramp) and a
1 Mohm IREF source, and have not been rerun.

The search bench also gives a strobe margin (SAE_ML time over the slowest single-miss
crossing of VREF) of 2.67 to 3.42, a VREF dip of at most 37.6 mV, a keeper ratio of at
least 16.5 and a far search-line edge of at most 84 ps over the five corners. The pulse
bench drives CLK, WRITE, READ and CODE through the macro's own control cells at the
datasheet's clock, in the screen's order (a preset at code 15, then a write at each code
from 15 down to 0, a read at code 10, a write and a read), then writes each code again
after 1 us of idle; its widths per code are plotted in `doc/pulse_widths.png` (pulse
bench, five corners, schematic). The pulse generator, its figures and what is not yet
run on it are described in `doc/pulse_gen.md`.

## Using it

The tools come with the machine image: ngspice 45, xschem, Icarus Verilog, the
SKY130 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make function` | Netlists the leaf cells and runs the main job, the function bench at the typical corner |
| `make test` | Netlists the leaf cells, installs pytest and runs the project's tests |
| `make sensitivity` | Bisects the critical width with each device of a cell half shifted by two sigma, at every corner (about 13 CPU minutes, outside CI) |
| `make pulse-1g` | Runs the pulse bench at tt with 1 Gohm instead of 10 Mohm beside the IREF source |

CI (`.ci/run`) builds everything from source, runs the tests, prints the pending
list and runs `signoff run` whole on each configuration in `signoff/`, with as many
simulations at once as memory allows (5 GB each: one run of the row-15 macro holds
about 3.5 GB).

## Design and verification notes

The macro is described in `doc/datasheet.md` (pins, operation, timing, test mode).
The leaf cells are xschem schematics in `xschem/`, netlisted by `make` into
`build/xschem/`; some are typed out by the scripts in `scripts/`, which say so. The
levels above them are SPICE in `spice/`: the row, the array and the macro
`yamtac`, and `yamtac_row15`, the macro with row 15 as cells and the other rows as
calibrated loads, which the function and screen benches use. The energy bench uses
`yamtac_energy`, the macro with a supply pin for each group of blocks and rows 0 to 14
reduced to their compare devices (`doc/search_energy.md`). The write deck
(`spice/write_deck.spice`) holds the far cell with its real word-line driver,
column 15's write path and pulse_gen, and serves write_margin, read_disturb, weak_code
and the sensitivity sweep of `make sensitivity`.
Each calibrated load has a calibration bench (`benches/cal_*.sp`) whose error is a
row of `signoff/yamtac.toml`.

Wire loads come from a floorplan estimate: a cell pitch of 7.2 um along the word
line and matchline and 5.4 um along the bitlines and search lines, and 0.2 fF per um
of wire. Word lines and matchlines carry met1 resistance (`res_generic_m1`) per cell;
bitlines, search lines and the periphery's control lines carry capacitance only.

The screen controller is `rtl/screen_ctrl.sv`. The screen bench runs it in Icarus
through ngspice's d_cosim against `yamtac_row15` whose far cell has a 4-sigma
threshold shift on one device, bisects that cell's critical width, measures the code
widths, and prints the distance between the code the widths imply and the code the
controller reports. The controller's outputs get an estimated output delay of 0.6 ns
until the controller's flow gives routed delays. The controller runs to the end at all
five corners. With the specified weak cell (a 4-sigma threshold shift) no code fails at
any corner, so the bench shows that the controller reports no failure where none is due;
a cell weak enough to fail inside the code range has not been screened yet. Before the
control cells drove WEN and the code lines harder, the macro's short-code write pulses
were shorter than the pulse bench's and started as the bitlines fell, and the screen
reported codes 4 and 2 at ss_cold and sf_cold (`doc/failures/screen-short-codes.md`).
The screen bench takes 17 to 22 minutes a corner, over the architecture's budget of 6,
and the function bench 5 to 7 against 4; both simulate the row-15 macro over many
cycles.

Design failures met on the way, with their causes and fixes, are in `doc/failures/`,
and the design review's findings with the runs that cover them in
`doc/design_review.rst`.
