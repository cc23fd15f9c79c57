# YAMTAC datasheet

YAMTAC is a 16-entry by 16-bit ternary CAM for the tag lookup of a translation
buffer, built at transistor level in SKY130 for a single supply of 1.62 to 1.98 V
at 0 to 85 C. Every entry is compared with the search key in one clock cycle and
raises its own MATCH flag. Entries are written and read through bitlines like an
SRAM, one entry a cycle.

The macro has a test mode for production test. The write word-line pulse, normally
720 ps, can be shortened in 60 ps steps, and a small controller (screen_ctrl,
synthesised from SystemVerilog) finds for each entry the first pulse code at which
some cell no longer writes. That code measures the weakest cell's dynamic write
margin, its critical word-line pulse width, so cells that would pass a static
test but write slowly are found at test.

Every figure below names the run that made it and the view it was simulated on:
drawn cell (the leaf schematics with junction areas, with tcam_cell taken from its
extracted layout, capacitance only), extracted (that, with row 15's drawn ml8 in the
search path), schematic (a bench in which no tcam_cell bears on the figure) or model
(the failure model fitted from the write deck). "Run of afef66e" is `signoff run` on
`signoff/yamtac.toml` and `signoff/ml8.toml` in a clean clone of commit afef66e, whose
circuits are those of this datasheet. The plots were drawn by
`scripts/plot_datasheet.py` (`make plots`) from the runs named beside them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | precharge while low, operation while high |
| SEARCH, WRITE, READ | in | operation of this cycle, at most one high |
| KEY[15:0], MASK[15:0] | in | search key, and a global mask (1 leaves the bit out) |
| ADDR[3:0] | in | entry for WRITE and READ |
| DATA[15:0], CARE[15:0] | in | write data (CARE low writes a don't-care) |
| TEST, CODE[3:0] | in | test mode, and the word-line pulse code that it uses |
| IREF | in | 10 uA into the pin, from a source of at least 10 Mohm |
| MATCH[15:0] | out | match flags, high for a match |
| RX[15:0], RY[15:0] | out | read data of the two halves of each cell |

## Operation

A cell holds two SRAM halves X and Y. A stored 1 is (X, Y) = (1, 0), a stored 0 is
(0, 1) and a don't-care is (0, 0). A write of DATA with CARE high stores (DATA,
not DATA), and with CARE low stores (0, 0). A key bit of 1 drives the column's SL
and a key bit of 0 drives SLB, so an entry matches when none of its cared bits
differs from an unmasked key bit. A read returns X on RX and Y on RY.

While CLK is low every matchline and bitline is precharged and the search lines are
low. The operation runs while CLK is high:

- SEARCH releases the matchline precharge and drives the unmasked search lines. A
  replica matchline fires the sense amplifiers, which latch MATCH, and the search
  lines fall again so that a missing matchline stops discharging. MATCH holds
  through the next precharge.
- WRITE drives the bitlines from DATA and CARE and pulses the addressed word line
  for the width of the pulse code (code 10, 720 ps, unless TEST is high). The
  bitlines are held until CLK falls.
- READ pulses the addressed word line with the bitlines floating, and the column
  sense amplifiers latch RX and RY at the end of the pulse. Only a read strobes
  those amplifiers, so RX and RY hold through later searches and writes until the
  next read, as MATCH holds until the next search.

For example, an entry written with DATA = 16'h00f3 and CARE = 16'h00ff matches
every key whose low byte is 8'hf3, whatever its high byte, because its top eight
bits hold don't-cares.

## Timing

Every input must be stable while CLK is high and may change only while CLK is low.
The screen controller launches its outputs on the falling edge of CLK for this
reason.

| Parameter | Min | Unit | Note |
|---|---|---|---|
| CLK high | 3.5 | ns | covers a code-15 read (1020 ps pulse) and a search at ss_cold |
| CLK low | 1.5 | ns | precharge of the matchlines, bitlines and pulse generator |
| Inputs stable | | | from CLK rising to CLK falling |
| MATCH, RX, RY valid | 0.5 | ns | after CLK falls; MATCH then holds until the next search, RX and RY until the next read |
| Wait after power-up | 2 | us | VDD at its final value with IREF applied, before the first operation |
| IREF source impedance | 10 | Mohm | with 2 pF beside the source in every bench |

The function bench runs the whole macro at these times and checks every word line,
read bit and match flag of its sequence (512 checks, no error at any corner, run of
afef66e, drawn cell). At ss_cold with the minimum high time the last flag settles
0.4 ns before CLK falls when the control block's kit cells are simulated from their
schematics, and 0.12 ns after it when they come from their extracted layouts (ml8
configuration), so outputs are given as valid 0.5 ns after CLK falls.

Within the 2 us after power-up the IREF node charges to about 0.79 V from the
10 uA and VREF, a divider with MOS decoupling, settles to 0.6 VDD. The power-up
bench ramps VDD from zero over 1 us with IREF applied, waits 2 us and writes at
code 10. The first write lies within 37% of code 10's band at every corner and VREF
within 0.005% of 0.6 VDD (run of afef66e, schematic). A source impedance below
10 Mohm bleeds current from the 10 uA and shortens every code. With 1 Gohm instead
of 10 Mohm every width shortens by about 0.6% and every code stays in its band
(`make pulse-1g`, tt, schematic).

## Electrical characteristics

The worst figure over the five corners (tt, ss_cold at 1.62 V and 0 C, ff_hot at
1.98 V and 85 C, sf_cold, fs_hot) unless the row names its corners. Mismatch
figures come from 30 fixed-seed samples.

| Parameter | Limit | Worst | Where | Run | View |
|---|---|---|---|---|---|
| Search time, search-line edge to valid MATCH, one-bit miss at the far end of row 15 | at most 3.0 ns | 1.78 ns | ss_cold | search bench, run of afef66e | extracted |
| Matched row above the sense threshold through the window | at least 0 mV | 807 mV | ff_hot | search bench, run of afef66e | extracted |
| Strobe margin, SAE_ML over the slowest single-miss crossing, 30 samples | at least 1.3 | 1.77 | ss_cold | search bench, run of afef66e | extracted |
| VREF dip when 16 latches fire | at most 45 mV | 38.0 mV | ff_hot | search bench, run of afef66e | extracted |
| Search energy, every row missing by one bit | at most 12 pJ | 11.79 pJ | tt | energy bench, run of afef66e | drawn cell |
| Default pulse over the worst critical write width, 30 samples | at least 2.0 | 2.75 | ss, 85 C, 1.62 V | write_margin bench, run of afef66e | drawn cell |
| Cells flipped by a code-15 read, 30 samples | none | none | ff_hot | read_disturb bench, run of afef66e | drawn cell |
| Pulse width against a band of 20% or 50 ps around 120 + 60k ps (not the typical width) | at most 100% | 61.2% | ss_cold | pulse bench, run of afef66e | schematic |
| Pulse width against a band of 20% or 50 ps around 120 + 60k ps (not the typical width), at the other supply end | at most 100% | 111% (not met) | ss, 0 C, 1.98 V | pulse bench, run of afef66e | schematic |
| Smallest step between adjacent codes | at least 1 ps | 37.4 ps | fs_hot | pulse bench, run of afef66e | schematic |
| Same code after idle, after power-up and in the screen's order | at most 100% of 2% or 5 ps | 31.1% | ss_cold | pulse bench, run of afef66e | schematic |
| Pulse generator's energy in a cycle without a pulse | at most 1 pJ (own) | 0.86 pJ | ff_hot | pulse bench, run of afef66e | schematic |
| Sense amplifier offset sigma, 30 samples | at most 15 mV (own) | 5.1 mV | tt | sense_offset bench, run of afef66e | schematic |
| Screen against a 4-sigma cell, reported code against the transistors | within 1 step | 16 steps (not met, a row passing against an implied code 0) | sf_cold | screen bench, CI run of ffb8d18 | drawn cell |
| Model against transistors on critical write width, 6 held-out points | within 15% | 6.11% | fs_hot | model bench, run of afef66e | model |
| Write failure rate per cell at code 10 (stretch) | below 1 ppm | 0.0036 ppm | fs_hot | model bench, run of afef66e | model |
| Static read margin at code 15, trip point less bump | | 568 mV, 42 sigma | sf_cold | model bench, run of afef66e | model |
| Screen against the model, 16 rows | no row wrong | no row wrong | tt | screen_model bench, run of afef66e | model |
| Controller setup slack, slow and fast Liberty, 5% derate | at least 0 | +0.03 ns | slow | controller flow (`make flow`) | routed |
| Controller hold slack, slow and fast Liberty, 5% derate | at least 0 | +0.10 ns | slow | controller flow (`make flow`) | routed |
| Controller routing violations | none | none | | controller flow (`make flow`) | routed |

"Own" marks a limit of this design rather than of the specification. The figures that
are not met yet, with the reason for each, are listed in `signoff/pending`.

## Test mode

The word-line pulse width is 120 + 60k ps for code k. In normal operation the code
is 10 (720 ps). With TEST high the code comes from CODE[3:0], for writes and reads
alike, so a read with code 15 is a read stress. The pulse generator's starving
current is mirrored from IREF, and its widths are untrimmed. They move with process,
supply and temperature as below (pulse bench, widths at the far cell's word-line
pin in the screen's order, run of afef66e, schematic):

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Code 0 (ps) | 148.2 | 108.4 | 146.7 | 134.5 | 145.8 |
| Code 10 (ps) | 717.7 | 663.8 | 709.2 | 721.0 | 678.5 |
| Code 15 (ps) | 976.1 | 895.1 | 958.3 | 978.6 | 913.2 |

![Pulse width per code](pulse_widths.png)

The plot shows every code's width at the five corners against the band of 20% or
50 ps around 120 + 60k ps (pulse bench, five corners, run of afef66e, schematic).

A cell writes when the word-line pulse is longer than its critical width. The cell
without mismatch needs 96.1 ps at ff_hot, 114.6 ps at tt, 157.9 ps at fs_hot and
159.0 ps at ss_cold (model bench, fit points, run of afef66e, drawn cell). The cell's
weakest device is the access device of the node that falls. The worst 4-sigma
combination of threshold shifts, most of it on that access device, lengthens the write
to 156 ps at tt and to 314 ps at fs_hot (model bench, held-out points, drawn cell).

## Screen controller

screen_ctrl drives the macro's pins and steps the pulse code down, row by row. For
each row it first writes the opposite of its test word (16'h5a5a) once at the start
code, so that every half flips in both directions at every code. Then for each code
k from the start code down to 0 it writes the test word at code k, reads it at the
default code, writes the opposite word at code k and reads again. A write fails
when any half reads back its old value, so RX and RY are compared bit by bit with
the word just written. The first code that fails is the row's failing code. Every
register is clocked on the falling edge of CLK.

| Port | Direction | Bits | Function |
|---|---|---|---|
| clk | in | 1 | the macro's CLK |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | a rising edge (low at one falling edge of clk, high at the next) starts a screen when idle or done, two falling edges later; a held start never restarts |
| clear | in | 1 | sampled on a falling edge, clears every result and the summary on the next, stops a screen and returns to idle |
| start_code | in | 4 | first code, normally 15 |
| first_row, last_row | in | 4 each | rows from first_row up to last_row, wrapping past 15 |
| limit_code | in | 4 | a row failing at or above this code fails the screen |
| rx, ry | in | 16 each | the macro's read data, compared on the falling edge after the one that ends each read |
| result_row | in | 4 | row whose result is shown |
| search, write, read, test, code, addr, data, care | out | 1, 1, 1, 1, 4, 4, 16, 16 | the macro's inputs; SEARCH stays low, writes run with TEST high and reads with TEST low |
| busy | out | 1 | a screen is running |
| done | out | 1 | a screen has finished, until the next start or a clear |
| screen_fail | out | 1 | some row failed at or above the limit code, or at its start code |
| result_valid | out | 1 | the row has been screened since reset or the last clear |
| result_fail | out | 1 | the row failed at some code |
| result_at_start | out | 1 | the row failed at the start code, a functional failure rather than a margin |
| result_code | out | 4 | the row's failing code, the highest code that failed (0 when it passed) |
| result_bit | out | 4 | the lowest failing bit of the failing read (0 when it passed) |
| result_half | out | 1 | 0 for X, 1 for Y; X comes first at the same bit |

start_code, first_row, last_row and limit_code are sampled on every falling edge and
latched when a screen starts, so they must be steady from the falling edge at which
start is first high until busy rises. Each row keeps 13 result bits (valid, fail,
at_start, code, bit, half and whether it is at or above the limit) until a clear. A new
screen overwrites only the rows that it screens. The read data are compared on the
falling edge after the one that ends the read, while the next write runs, because RX
and RY arrive only 0.5 ns before the end of the read at the slow corner and the macro
holds them until its next read. The controller never reads in two cycles running.

With start code S a row that passes every code takes 4S + 6 cycles, 66 at S = 15. A
screen of all 16 rows that pass sets done on the 1,060th falling edge after start
rises (5.3 us at a 5 ns clock), and a row that fails at code k ends 4(S - k) + 4 cycles
after it began, because the failing read is known two cycles after it (controller
bench's macro model, Icarus).

screen_ctrl is placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd
(`make flow`, `doc/controller_flow.md`), 16,600 um2 at 49% utilisation, and meets setup and
hold at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5%
derate. Its port budgets count from the mean clock arrival at its registers, so the macro's
CLK pin must be balanced with the controller's registers, as any sink of the same clock
tree. The macro's inputs then change 0.36 to 0.60 ns after CLK falls at typical and up to
1.27 ns after it at the slow corner, inside the 1.5 ns low phase. The screen
co-simulation drives the macro with those routed delays, through a kit buf_2 at each pin
that stands for the routed path's last stage, so the buffer's delay at the same Liberty
corner comes off the controller's (0.45 ns at typical, 0.97 ns at the slow corner). The tester samples busy, done,
screen_fail and the result outputs no earlier than the second rising edge of CLK after it
changes result_row, or after the falling edge that changes them.

## Running a screen

A tester runs a screen like this:

1. Hold rst_n low for at least one falling edge of CLK with the clock running, then
   release it. Every output is then known (reset test, no unknown output bit).
2. Set start_code (15 for a full screen), first_row and last_row (0 and 15),
   and limit_code, the lowest code that rejects a part.
3. Raise start so that it is low at one falling edge and high at the next. busy
   rises, and start may stay high.
4. Wait for done, at most 1,060 cycles for 16 rows at start code 15.
5. Read screen_fail for the pass or fail of the part, no earlier than the second rising
   edge of CLK after done rises. For a log of every row, step result_row through 0 to
   15 and read the result fields of each, no earlier than the second rising edge after
   each change of result_row.
6. Raise clear across one falling edge before the next screen of the same part if
   the old results must not stay for rows that the new screen leaves out.

A row's result reads as follows:

| result_valid | result_fail | result_at_start | Meaning |
|---|---|---|---|
| 0 | | | not screened since reset or the last clear |
| 1 | 0 | | every code wrote every half: the weakest cell writes within code 0's width |
| 1 | 1 | 0 | the weakest cell failed at result_code and wrote at result_code + 1, so its critical width lies between those two widths |
| 1 | 1 | 1 | a half did not write even at the start code: a functional failure |

The widths of the codes depend on the conditions of the test (see the table in
Test mode), so the limit code must be chosen for the supply and temperature at
which the tester runs. At ss_cold, for example, code 0 is 108 ps, shorter than the
159 ps that a cell without mismatch needs there, so every row fails at code 0 or
above. At tt, code 0 is 148 ps and a cell without mismatch passes every code.

## Screen resolution

How weak a cell must be before a screen reports its row depends on the corner at
which the tester runs, because code 0 is only about 30 ps longer than an average
cell's critical width at tt and shorter than it at ss_cold. The plot gives the first
failing code against a threshold shift of the cell's weakest device (the access
device of the falling node, XMAX, in sigma) from the model at tt, ss_cold and ff_hot,
with each code's width from the pulse bench and start code 15 (run of afef66e). The circles are
transistor spot checks, the unshifted cell and the 4-sigma cell of the weak_code bench.

| Corner | Shift at which the row first fails | Codes reached by 6 sigma | 4-sigma cell, transistors |
|---|---|---|---|
| tt | 3.82 sigma (code 0) | 0 | code 0 (154.0 ps against 148.2) |
| ss_cold | every cell fails code 0; code 1 from 2.16 sigma, 2 from 4.77, 3 from 5.62 | 3 | code 1 (232.7 ps) |
| ff_hot | none up to 6 sigma | none | writes at code 0 (123.3 ps against 146.7) |

![Screen resolution](screen_resolution.png)

A screen run at ss_cold-like conditions (low supply, cold) sees mismatch. At tt it
finds only cells more than 3.82 sigma weak, and at ff_hot no cell within 6 sigma, so
there it finds defects alone. The co-simulated defect case (a resistive contact on that
access device, screen_defect bench) is reported at its transistor width's code at tt,
ss_cold and ff_hot (code 5 at each, CI run of commit ffb8d18, start code 7). The stretch rows weak_cell_code
and weak_cell_steps, which ask for the 4-sigma cell inside the code range at every
corner, are missed at ff_hot and listed in `signoff/pending`.

## Failure model

The model gives a cell's critical write width from the threshold shifts of its
devices. For each half, the devices play six roles in the frame of the node that
falls: its access device, pull-up and pull-down, and those of the node that rises.
Their shifts, in units of each device's sigma, add up to a write margin m, with a
square term where the transistors show one, and the width is

    T = t0 + scale / (pole - m)

so it grows without bound as the margin reaches the pole, where the cell no longer
writes. The margin is counted in sigma of the falling node's access device. The
model bench fits it at each corner from 14 bisections of the write deck: the
unshifted cell, each role shifted by plus and minus 2 sigma, and the rising node's
unshifted width, which scales the other direction. The halves share one fit,
because Y is drawn as the mirror of X. The bench then bisects six held-out points
that the fit never used and compares them with the model's predictions, made before
they are simulated: the shift at 4 sigma that lengthens some write most, a Y-half
point, a rising-node point, a fast cell and two random cells.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Unshifted cell (ps) | 114.6 | 159.0 | 96.1 | 111.0 | 157.9 |
| 4-sigma point, transistors (ps) | 155.9 | 239.3 | 124.6 | 135.9 | 314.3 |
| 4-sigma point, model (ps) | 153.3 | 236.2 | 124.7 | 135.5 | 295.1 |
| Worst error over the six points (%) | 1.66 | 1.31 | 1.66 | 0.74 | 6.11 |
| Write failures per cell at code 10 (ppm) | 3e-29 | 5e-8 | 5e-41 | 7e-69 | 0.0036 |
| Read margin at code 15 (mV, and in sigma) | 697, 49 | 658, 48 | 720, 51 | 568, 42 | 810, 57 |

The table comes from the model bench in the run of afef66e (drawn cell). The model's
failure rate at a pulse width comes from importance sampling, with a fixed seed, around
the most probable failure point of each half and direction. At fs_hot the model
underestimates the slowest cells: its 4-sigma point comes out 6.1% short, and it has not
been checked past 4 sigma, so its 0.0036 ppm at code 10 there is not backed in the tail.

![Critical widths against the applied widths](critical_widths.png)

The 30 mismatch samples of the write_margin bench, each cell's critical width against
its own code 10 width, at tt, fs_hot and ss, 85 C, 1.62 V (run of afef66e, drawn cell).
At tt the critical widths lie between 110 and 132 ps against 667 to 758 ps applied, a
worst ratio of 5.32. At fs_hot they lie between 146 and 212 ps, a worst ratio of 3.12,
and at ss, 85 C, 1.62 V between 174 and 237 ps against 613 to 723 ps, a worst ratio of
2.75, against the specification's 2.0.

![Write failure rate](failure_rate.png)

The model's write failure rate per cell against pulse width at the five corners, with
code 10's applied width marked (model bench, run of afef66e, 5,000 importance samples
a width). At fs_hot and ss_cold the curves flatten at long widths, because cells past
the pole do not write at any width.

For the read stress, the model compares the bump of the low node under a code-15
read with the trip point of the inverter that the low node drives. Both come from
the write deck (a transient read and a self-biased copy of that inverter) and move
linearly with the four devices involved. The margin is 568 mV or more at every
corner, 42 sigma or more, so the model gives no read flip. The read_disturb bench
finds no flip in 30 samples at ff_hot, with the low node rising at most 165 mV.

## Search and energy

![Search waveform](search_waveform.png)

A search at tt (search bench, `signoff sim --samples 0` on commit afef66e, row 15 with
ml8 extracted): the
matchline precharge PRE_B, search line 0 at its driver and at row 15, row 15's
matchline against VREF, the replica's SAE_ML and MATCH[15], through a search in
which every row misses by one bit and one in which every row matches. The search time
of 1.12 ns runs from the search-line edge to the valid flag.

![Search energy by group](energy_groups.png)

The energy of one search with every row missing by one bit, 11.79 pJ at tt, by group
(energy bench, run of afef66e, the whole macro, drawn cell): search lines 3.45 pJ,
matchlines 3.09, pulse generator 2.06, sense amplifiers 1.83, replica 0.99, control
0.31, VREF 0.05, and under 0.02 pJ for the columns, word-line drivers and array.

## Layout

ml8, one matchline of eight cells with its ml_sense, is drawn in Magic by
`layout/ml8.tcl` and extracted (`doc/layout.md`). The cell is 7.2 by 5.4 um and
ml_sense 22.86 by 5.4 um, so a row of 16 cells with its sense amplifier is about
139 um long. ml8 covers 444 um2, passes the kit's DRC and matches its schematic
(`signoff/ml8.toml`, run of afef66e).

![ml8 layout](ml8_layout.png)
