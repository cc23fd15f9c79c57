# YAMTAC datasheet

YAMTAC holds 16 entries of 16 ternary bits. Every entry is compared with a search
key in one clock cycle and raises its own MATCH flag. Entries are written and read
through bitlines like an SRAM, one entry per cycle. The macro runs from a single
supply of 1.62 to 1.98 V at 0 to 85 C in SKY130.

The figures here come from the schematic with estimated wire loads, except the search
figures, whose row 15 holds the drawn and extracted ml8 (its last eight cells with their
sense amplifier). Each figure names the bench that made it, and the results table in the
README gives the runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | precharge while low, operation while high |
| SEARCH, WRITE, READ | in | operation of this cycle, at most one high |
| KEY[15:0], MASK[15:0] | in | search key, and a global mask (1 leaves the bit out) |
| ADDR[3:0] | in | entry for WRITE and READ |
| DATA[15:0], CARE[15:0] | in | write data; CARE low writes a don't-care |
| TEST, CODE[3:0] | in | test mode, and the word-line pulse code that it uses |
| IREF | in | 10 uA into the pin, from a source of at least 10 Mohm |
| MATCH[15:0] | out | match flags, high for a match |
| RX[15:0], RY[15:0] | out | read data of the two halves of each cell |

## Operation

A cell holds two SRAM halves X and Y. A stored 1 is (X, Y) = (1, 0), a stored 0 is
(0, 1) and a don't-care is (0, 0). A key bit of 1 drives the column's SL and a key
bit of 0 drives SLB, so an entry matches when none of its cared bits differs from
an unmasked key bit. A write of DATA with CARE high stores (DATA, not DATA), and
with CARE low stores (0, 0). A read returns X on RX and Y on RY.

While CLK is low every matchline and bitline is precharged and the search lines
are low. The operation runs while CLK is high:

- SEARCH releases the matchline precharge, drives the unmasked search lines and
  latches MATCH when the replica matchline fires. The search lines fall again as
  soon as the replica fires, so a missing matchline stops discharging. MATCH holds
  through the next precharge.
- WRITE drives the bitlines from DATA and CARE and pulses the addressed word line
  for the width set by the pulse code. The bitlines are held until CLK falls.
- READ pulses the addressed word line with the bitlines floating, and the column
  sense amplifiers latch RX and RY at the end of the pulse. RX and RY hold through
  the next precharge.

Every input must be stable while CLK is high. Inputs may change only while CLK is
low, which is also what the screen controller does: it launches its outputs on the
falling edge of CLK.

## Timing

| Parameter | Min | Unit | Note |
|---|---|---|---|
| CLK high | 3.5 | ns | covers a code 15 read (1020 ps pulse) and a search at ss_cold |
| CLK low | 1.5 | ns | precharge of matchlines, bitlines and the pulse generator |
| Input change | | | only while CLK is low |
| MATCH, RX, RY valid | 0.5 | ns | after CLK falls, held through the precharge until the next operation |

The outputs are sampled in the low phase, as the function bench does. At ss_cold with the
minimum high time the search path's last flag settles 0.4 ns before CLK falls when the
kit's cells in the control block are simulated from their schematics (search bench), but
0.12 ns after it when they are simulated from their extracted layouts (ml8 bench), because
the control phases then arrive about 0.5 ns later.

After power-up, VDD must be at its final value for at least 2 us, with IREF applied,
before the first operation. Within that time the IREF node (about 1.8 pF of mirror
gates plus the source's own capacitance) charges to about 0.79 V from the 10 uA, and
VREF, a divider with MOS decoupling, settles to 0.6 VDD. The power-up bench ramps VDD
from zero over 1 us with IREF applied, waits 2 us and writes at code 10 (`signoff sim
signoff/yamtac.toml powerup --corner CORNER`, schematic):

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| First write at code 10 (ps) | 718.7 | 666.7 | 711.6 | 721.3 | 678.5 |
| VREF against 0.6 VDD (%) | -0.003 | -0.005 | -0.001 | -0.002 | -0.004 |

The function bench runs the macro at these times. A shorter high time may serve
searches and default-code writes alone, but it is not characterised.

A search takes from the search-line edge to a valid MATCH flag, with a one-bit miss at
the far end of row 15's matchline (search bench, `signoff sim signoff/yamtac.toml search
--corner CORNER`, row 15 with ml8 extracted):

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Search time (ns) | 1.12 | 1.78 | 0.85 | 1.32 | 1.06 |

## Layout

ml8, one matchline of eight cells with its ml_sense, is drawn (`layout/ml8.tcl`,
`doc/layout.md`). The cell is 7.2 by 5.4 um and ml_sense 22.86 by 5.4 um, so a row
of 16 cells with its sense amplifier is about 139 um long. The drawn ml8 covers
444 um2.

![ml8 layout](ml8_layout.png)

## Test mode

The word-line pulse width is 120 + 60k ps for code k. In normal operation the
code is 10 (720 ps). With TEST high the code comes from CODE[3:0], for writes and
reads alike, so a read with code 15 is a read stress.

The pulse bench (schematic, `signoff sim signoff/yamtac.toml pulse --corner CORNER`)
gives these widths at the far cell's word-line pin in the screen's order. A code's
width after 1 us of idle and after power-up agrees with them within 2% or 5 ps.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Code 0 (ps) | 148.1 | 108.2 | 146.7 | 134.5 | 145.8 |
| Code 10 (ps) | 717.6 | 663.8 | 709.3 | 721.3 | 678.5 |
| Code 15 (ps) | 976.1 | 894.9 | 958.3 | 978.6 | 913.2 |

The pulse generator draws 80 uA from VDD in every cycle, whether it pulses or not:
0.72 pJ a cycle at tt and at most 0.86 pJ at ff_hot (same bench).

The screen controller (rtl/screen_ctrl.sv) steps the code down from a start code
and reports, for each row, the first code at which any half of any cell keeps its
old value. For each code it writes the test word, reads it back at the default
code, writes the opposite word and reads again, and compares RX and RY bit by bit
with the word just written. Before the loop it writes the opposite word once at
the start code, so every half flips in both directions at every code.

Two co-simulations check the controller against the transistors of row 15 (schematic,
`signoff sim signoff/yamtac.toml screen screen_defect`). In the first, the far cell's
weakest device, the access device of its falling node, is 4 sigma weak (0.229 V). In the
second, a resistive contact sits between that device and its bitline, sized at each
corner so that the cell's critical width lies between codes 5 and 6. Each run compares
the reported code with the code that the cell's own critical width implies, where a row
reported as passing against a failing code, or the reverse, counts as a miss of 16
steps.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 4-sigma cell: critical width (ps) | 145 | 221 | 115 | 126 | 315 |
| 4-sigma cell: reported and implied code | none | 1 | none | none | 3 |
| Defect contact (kohm) | 5.1 | 5.8 | 4.3 | | |
| Defect cell: critical width (ps) | 433 | 387 | 445 | | |
| Defect cell: reported and implied code | 5 | 4 | 5 | | |

The cell without a fault needs 90 to 152 ps over the corners, so at tt, ff_hot and
sf_cold a 4-sigma cell still writes at code 0 and a screen reports its row as passing.
A cell of the defect's kind, several codes above its row, is what the screen finds at
every corner.

| Controller port | Direction | Function |
|---|---|---|
| clk, rst_n | in | the macro's CLK, and an active-low reset |
| start, start_code[3:0] | in | starts a screen at the given code |
| first_row[3:0], last_row[3:0] | in | rows to screen |
| rx[15:0], ry[15:0] | in | the macro's read data |
| result_row[3:0] | in | row whose result is shown |
| search, write, read, test, code, addr, data, care | out | the macro's inputs, launched on the falling edge |
| busy, done | out | screen running, screen finished |
| result_fail, result_code[3:0] | out | the row failed, and its first failing code |
