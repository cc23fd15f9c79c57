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

The table follows the datasheet (`doc/datasheet.md`). Every circuit figure comes from
`signoff run signoff/yamtac.toml` and `signoff run signoff/ml8.toml` on a clean clone of
commit afef66e of this tree, whose circuits the later commits did not change, except the
screen_cosim and screen_defect rows, which come from CI's run of commit ffb8d18, where
both screen benches start at code 7 and the defect resistances are those of the present
tree. The View column says what was simulated.
"Drawn cell" is the leaf schematics with tcam_cell taken from its extracted layout
(capacitance only), and calibrated loads that carry the drawn cells' wiring. "Extracted
ml8" is that, with row 15's columns 8 to 15 and its sense amplifier taken from the drawn
ml8 as well. "Schematic" is a bench without a tcam_cell that matters to its figure.
"Model" is the failure model or the behavioural macro model. The limits are the
specification's, and rows marked "own" are this project's. A row marked "not met" stands
in `signoff/pending` with its figure.

| Row | Limit | Result | Corners | Bench | View | Status |
|---|---|---|---|---|---|---|
| function_tt, function, function_checks (own) | 0 errors; 512 checks | 0 errors in 512 checks at each corner | all five | function | drawn cell | met |
| search_time | at most 3.0 ns | 1.12 / 1.78 / 0.85 / 1.32 / 1.06 ns | tt / ss_cold / ff_hot / sf_cold / fs_hot | search | extracted ml8 | met |
| ml8_search_time | at most 3.0 ns | 1.12 / 1.78 / 0.85 / 1.32 / 1.06 ns | tt / ss_cold / ff_hot / sf_cold / fs_hot | ml8 (`signoff/ml8.toml`, the kit's logic cells extracted too) | extracted ml8 | measured; not judged until sl_driver, ml_replica and vref are drawn |
| ml8 DRC, LVS | no error; a match | no error in Magic's full rules and the kit's KLayout deck; ml8 and tcam_cell match | | `signoff/ml8.toml` | drawn ml8 | met |
| match_hold | at least 0 mV | 807 mV, the worse of a match after a precharge and a match right after a miss at the 1.5 ns minimum low time | ff_hot | search | extracted ml8 | met |
| search_flags, search_sequence (own) | 0 flags; 0 errors | 0 and 0 at each corner | all five | search | extracted ml8 | met |
| search_mismatch_flags, search_mismatch_strobe (own) | 0 flags; at least 1.3 | 0 flags in 30 samples; strobe ratio at least 2.14 / 1.77 | sf_cold / ss_cold | search, 30 samples | extracted ml8 | met |
| write_margin | at least 2.0 | worst of 30 samples: 5.32 / 3.43 / 6.32 / 5.66 / 3.12 | tt / ss_cold / ff_hot / sf_cold / fs_hot | write_margin | drawn cell | met |
| write_margin_ss_hot | at least 2.0 | worst of 30 samples: 2.75 | ss, 85 C, 1.62 V | write_margin | drawn cell | met |
| write_margin_resolution, write_margin_readback (own) | at most 5 ps; 0 reads | bracket at most 1.97 ps; no read-back at code 10 contradicts the bracket | all five, 30 samples | write_margin | drawn cell | met |
| read_disturb, read_disturb_width (own) | 0 flips; at least 816 ps | 0 flips in 30 samples; code 15 applied at 912 to 1000 ps | ff_hot | read_disturb | drawn cell | met |
| pulse_monotonic | at least 1 ps | 38.6 / 37.9 / 39.5 / 42.6 / 37.4 ps | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | schematic | met |
| pulse_accuracy | at most 100% | Pulse width against a band of 20% or 50 ps around 120 + 60k ps (not the typical width), 56.3 / 61.2 / 53.4 / 55.7 / 52.3% | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | schematic | met |
| pulse_accuracy_ss_high_supply, pulse_accuracy_ff_low_supply | at most 100% | Pulse width against a band of 20% or 50 ps around 120 + 60k ps (not the typical width), 111% and 103.7% | ss, 0 C, 1.98 V and ff, 85 C, 1.62 V | pulse | schematic | not met |
| pulse_history (own) | at most 100% | 20.9 / 31.1 / 24.0 / 11.6 / 13.2% | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | schematic | met |
| pulse_idle_energy (own) | at most 1 pJ | 0.72 / 0.64 / 0.86 / 0.64 / 0.85 pJ | tt / ss_cold / ff_hot / sf_cold / fs_hot | pulse | schematic | met |
| powerup_width, powerup_vref (own) | at most 100%; within 1% | 1.2 / 37.0 / 5.7 / 0.6 / 28.9%; VREF within 0.005% | tt / ss_cold / ff_hot / sf_cold / fs_hot | powerup | schematic | met |
| search_energy | at most 12 pJ | 11.79 pJ | tt | energy (whole macro, one clock period) | drawn cell | met |
| screen_cosim | at most 1 step | 0 / 0 / 0 / 16 / 1 steps from start code 7: reported and implied codes 0 / 0, 1 / 1, none / none, none / 0 and 2 / 3, the 4-sigma cell needing 153.9 / 232.7 / 123.3 / 135.9 / 289.5 ps | tt / ss_cold / ff_hot / sf_cold / fs_hot | screen | drawn cell | not met at sf_cold |
| screen_defect (own) | at most 1 step | 0 steps at each corner from start code 7: reported and implied codes 5 / 5 / 5, the defect cell needing 456.7 / 431.4 / 445.8 ps | tt / ss_cold / ff_hot | screen_defect | drawn cell | met |
| sense_offset_sigma (own) | at most 15 mV | 5.1 mV over 30 samples | tt | sense_offset | schematic | met |
| weak_cell_code, weak_cell_steps (own, stretch) | at least code 0; at least 1 code | implied codes 0 / 1 / none / 0 / 2, standing 1 / 1 / 0 / 1 / 2 codes above the unshifted cell (code 0 is 147.5 / 120.1 / 147.1 / 135.8 / 144.4 ps in the write deck) | tt / ss_cold / ff_hot / sf_cold / fs_hot | weak_code | drawn cell | missed at ff_hot |
| pulse_code10_sigma (own, outside CI) | at most 2% | 2.54% over 300 samples | tt | code10_width (`make pulse-mismatch` on commit afef66e) | drawn cell | not met |
| model_agreement | at most 15% | 1.66 / 1.31 / 1.66 / 0.74 / 6.11% over six held-out points | tt / ss_cold / ff_hot / sf_cold / fs_hot | model | model against drawn cell | met |
| write_fail_rate (stretch) | below 1 ppm | 3e-29 / 5e-8 / 5e-41 / 7e-69 / 0.0036 ppm per cell at code 10 | tt / ss_cold / ff_hot / sf_cold / fs_hot | model | model | met, not checked past 4 sigma |
| screen_model, screen_model_summary (own) | 0 rows; 0 outputs | no row wrong of 16 (five rows failing, at codes 0, 1, 3, 1 and 15), summary right | tt | screen_model | model | met |
| controller_bench (own) | 0 checks | 0 failed of 635 checks | | controller | model | met |
| controller_reset | 0 outputs | no output unknown after reset | | controller_reset | Icarus | met |
| controller_setup_slack, controller_hold_slack | at least 0 ns | +0.03 ns setup and +0.10 ns hold at the slow corner; +1.11 and +0.12 ns at the fast one | sky130_fd_sc_hd ss 1.60 V -40 C, ff 1.95 V -40 C, 5% derate | controller_flow (`make flow`) | routed | met |
| controller_route | 0 violations | 0 | | controller_flow | routed | met |

The search bench also gives a strobe margin (SAE_ML time over the slowest single-miss
crossing of VREF, both from the search-line edge) of 1.60 to 2.43, a VREF dip of at most
38.0 mV, a keeper ratio of at least 9.2 and a far search-line edge of at most 92 ps
over the five corners (extracted ml8). In ml8's own configuration, where the kit's
logic cells of the control block are simulated from their extracted layouts, the flags
at ss_cold settle 0.12 ns after CLK falls at the 3.5 ns minimum high time, inside the
datasheet's output valid time of 0.5 ns after CLK falls (`doc/layout.md`). The energy bench prints each
group's energy beside the total: at tt the search lines take 3.45 pJ, the matchlines
3.09, the sense amplifiers 1.83, the replica 0.99, pulse_gen 2.06, control 0.31 and
VREF 0.05 pJ (`doc/search_energy.md`). pulse_gen's 2.06 pJ there is more than the
0.72 pJ that the pulse bench measures in a cycle that does not pulse; the difference
has not been traced. The pulse bench drives CLK, WRITE, READ and CODE through the
macro's own control cells at the datasheet's clock in the screen's order, then writes
each code again after 1 us of idle; its widths per code are plotted in
`doc/pulse_widths.png` (pulse bench, five corners). The pulse generator is described
in `doc/pulse_gen.md`, the cell's sizes and sensitivities in `doc/cell_sizing.md`, and
a run at four crossings of the supply, temperature and process ranges in
`doc/crossings.md`, where pulse_gen misses its band at the two supply crossings.

## Using it

The tools come with the machine image: ngspice 45, xschem, Magic, netgen, KLayout,
Icarus Verilog, OpenROAD with Yosys (and its slang front end) and the stock
OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the pending list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make function` | Netlists the leaf cells, draws ml8 and runs the main job, the function bench at the typical corner |
| `make test` | Netlists the leaf cells, draws ml8, installs pytest and runs the project's tests |

`make layout` draws ml8 into `build/layout/`, and `make generated` types every generated
file out again under `build/generated/`, where signoff's rebuilt check compares it with
the committed one. `make flow` takes the screen controller through the stock flow
(`doc/controller_flow.md`) into `build/flow/`, whose routed output delays the screen
co-simulation reads, and `make plots` draws the datasheet's plots from the runs that
it is given (`scripts/plot_datasheet.py`).

These targets run outside CI, and their results are recorded in `doc/`:

| Command | What it does |
|---|---|
| `make sensitivity` | Bisects the critical width with each device of a cell half shifted by two sigma, at every corner (about 13 CPU minutes) |
| `make crossings` | Runs each block's shortest bench at four crossings of the ranges (`doc/crossings.md`) |
| `make pulse-1g` | Runs the pulse bench at tt with 1 Gohm instead of 10 Mohm beside the IREF source |
| `make pulse-mismatch` | Runs code 10's width over 300 mismatch samples at tt (`doc/pulse_gen.md`, about 13 CPU minutes) |
| `make device-sigma` | Measures the threshold sigma of each cell device size, 200 devices at tt (`doc/cell_sizing.md`) |

CI (`.ci/run`) builds everything from source (netlists, the ml8 layout, the generated
files and the controller's flow), runs the tests, prints the pending list and runs `signoff run` whole
on each configuration in `signoff/` (`yamtac.toml` and `ml8.toml`), with as many
simulations at once as memory allows at 4.5 GB each. It prints its wall time and each
bench's CPU time, read from /proc while signoff runs.

## Design and verification notes

The macro is described in `doc/datasheet.md`. The leaf cells are xschem schematics in
`xschem/`, netlisted by `make` into `build/xschem/`; some are typed out by the scripts
in `scripts/`, which say so. The levels above them are SPICE in `spice/`: the row, the
array and the macro `yamtac`, and three lighter forms of the macro. `yamtac_row15`
has row 15 as cells and the other rows as calibrated loads, for the function bench.
`yamtac_write15` is its write and read path alone, for the screen bench, since a
screen never searches. `yamtac_energy` has a supply pin for each group of blocks, for
the energy bench. The write deck (`spice/write_deck.spice`) holds the far cell with its
real word-line driver, column 15's write and read path and pulse_gen, and serves
write_margin, read_disturb, weak_code, the screen's bisection and `make sensitivity`.
Each calibrated load has a calibration bench (`benches/cal_*.sp`) whose error is a row
of `signoff/yamtac.toml`.

tcam_cell and ml8, one matchline of eight cells with its ml_sense, are drawn by the
Magic Tcl scripts in `layout/` (`doc/layout.md`, `doc/ml8_layout.png`). Every
configuration lists tcam_cell with its layout, so every bench simulates the cell's
extracted netlist. ml8's own configuration, `signoff/ml8.toml`, runs DRC, LVS,
extraction and the ml8 bench. In the search path, row 15 is ml8 with columns 0 to 7 as
drawn cells (`tcam_row_ml8`), so the search rows of `signoff/yamtac.toml` run on the
extracted matchline as well.

A drawn cell carries the wiring of the lines that cross it (extracted, capacitance
only), so the levels give those lines no wire estimate. Word lines and matchlines carry
met1 resistance (`res_generic_m1`) per cell. A calibrated load that stands for cells
carries their drawn wiring (`scripts/cell_wiring.py`), and its calibration row holds it
against drawn cells. The periphery's control lines carry a floorplan estimate of
0.2 fF per um, capacitance only.

The screen controller is `rtl/screen_ctrl.sv`. The screen benches run it in Icarus
through ngspice's d_cosim against `yamtac_write15`, whose far cell carries a fault:
in `screen`, the falling node's access device 4 sigma weak (0.229 V), and in
`screen_defect`, a resistive contact between that device and its bitline, sized at each
corner so that the cell's critical width lies between codes 5 and 6 (5.45, 6.5 and
4.3 kohm at tt, ss_cold and ff_hot). Each bench bisects the faulty cell's critical
width in the write deck, takes each code's width from the write pulses that the
co-simulation applied to that cell, and prints the distance between the code they imply
and the code the controller reports. A row reported as passing against a failing code,
or the reverse, counts as 16 steps. Only when the controller reports a failure at a code
whose pulse was no shorter than the critical width does the bench run the pulse bench
for the lower codes' widths. The controller's outputs get the routed controller's latest
delay from CLK falling at that corner (`build/flow/screen_ctrl/output_delays.json`), less
the delay of the bench's buf_2 that drives each macro pin and stands for the routed
path's last stage. The controller starts at code 7, two codes above the highest code
that any of the cases failed at when screened from code 10, and the co-simulation stops
one cycle after the controller is done. What the bench simulates, its time step and its cost are
described in "Screen bench".

The failure model is `yamtac/model.py`. Its bench fits the critical write width of a cell
half to the threshold shifts of the half's six devices at each corner, from 14
bisections of the write deck (`benches/model_write.sp`), and checks it against six
held-out bisections. It also gives the failure rate per cell at a pulse width, by
importance sampling, and a static read flip criterion at code 15 (`benches/model_read.sp`).
The datasheet's section "Failure model" explains the form. `screen_model` runs the
controller in Icarus against a behavioural model of the 16 rows (`benches/tcam_model.sv`),
whose cells carry critical widths drawn from the fitted model with a fixed seed, and
counts the rows whose reported code differs from the model's. The controller bench
(`yamtac/controller_bench.py`, `benches/screen_ctrl_tb.sv`) runs the same macro model
with a wrong half planted at every bit, half and write direction, start-code and passing
rows, a held start, a clear and the limit and summary outputs, and the reset test
(`benches/screen_ctrl_reset_tb.sv`) counts outputs that are unknown after a reset edge.

CI cost is over the plan. The CI run of commit dfc7aa2, with five simulations at once,
took 7,000 s of wall time and 499.7 CPU minutes in its simulators against a budget of
150, and failed because the screen co-simulation at tt and at one more corner ran past
the bench's 30 minutes. Both screen benches now start at code 7, CI runs six simulations
at once where memory allows, and the controller's flow runs beside the small
configurations. CI's run of commit ffb8d18 on eight cores then took 4,693 s (78 minutes)
and 384.1 CPU minutes: screen 92.8 over five corners and screen_defect 23.1 over three
(the longest co-simulation 1,191 s), function 66.3 with its fault rerun, write_margin
66.2 (30 samples at each corner and at ss, 85 C, 1.62 V), search 56.0, pulse 34.0 over
seven runs, model 24.9 with its fault rerun, weak_code 6.0, ml8 4.6, energy 2.5,
read_disturb 2.4 and screen_model 2.1, with the controller's flow taking 7.2 minutes
beside them. The machines of the last CI runs ran each simulation about twice as slowly
as in the CI run of commit a98b741 (238.6 CPU minutes, 58 minutes of wall time): the
function bench at tt took 641 s on commit afef66e and 736 s on commit ea157e8, run side
by side. At tt the energy run held 4.12 GB and a function run 3.45 GB, against the
2.5 GB planned, and of the other benches the screen runs held 2.31 GB and the search
runs 1.42 GB. These stand in `signoff/pending`. What each of the
screen, write_margin and search benches simulates and costs is in `doc/screen_bench.md`,
`doc/cell_sizing.md` and `doc/benches.md`.

Design failures met on the way, with their causes and fixes, are in `doc/failures/`,
and the design review's findings with the runs that cover them in
`doc/design_review.rst`.
