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

RESULTS_TABLE

## Using it

The tools come with the machine image: ngspice 45, xschem, Icarus Verilog, the
SKY130 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make function` | Netlists the leaf cells and runs the main job, the function bench at the typical corner |
| `make test` | Netlists the leaf cells, installs pytest and runs the project's tests |

CI (`.ci/run`) builds everything from source, runs the tests, prints the pending
list and runs `signoff run` whole on each configuration in `signoff/`.

PINS_AND_TIMING
