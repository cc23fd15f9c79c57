# Pulse generator

pulse_gen turns each TRIG into one word-line pulse whose width is set by the 4-bit code,
120 + 60k ps for code k. It is a current-starved one-shot with two ramps fed from the
same 10 uA reference at IREF. The schematic is typed out by `scripts/gen_pulse_gen.py`,
which also holds every size.

| Pin | Direction | Function |
|---|---|---|
| TRIG | in | from the control cells, high from CLK's rising edge to its falling edge in a write or read |
| CODE[3:0] | in | the code lines CSEL from the control cells (CODE in test mode, else 10) |
| IREF | in | 10 uA from the pin, into the reference diode MREF |
| PULSE | out | to the 16 wl_driver inputs |
| VDD, VSS | supply | |

## Design

MREF (6 by 4 um) mirrors the 10 uA into two outputs of 40 uA, MMIR for the main ramp and
MMIRR for the replica ramp. While TRIG is low both ramps are precharged to VDD and both
mirror currents are taken from VDD through MSD, so the mirrors never see a change of
load. When TRIG rises, ST = NOR(T1, D1) turns on MSR and the main ramp (RAMP) starts to
fall at 40 uA over its capacitance; STR does the same for the replica ramp (RR) at the
same moment. Each ramp has its own detector, a low-threshold pfet against a weak nfet
that trips about 0.8 V below VDD at tt, and the replica's trip starts the pulse while the main
ramp's trip ends it (P0B = NAND(DRB, D1C), then three inverters to PULSE).

The replica carries everything that the main ramp carries (precharge device, steering
switch, detector, the junctions of the code switches) except the code bank and code 0's
extra capacitors MCX. The two ramps therefore differ only by the bank's charge, and the
fixed capacitance, the precharge's kick at release and the detector's delay appear on
both edges. Code 0's width comes from MCX (3.48 units), and the bank adds binary unit
gate capacitors (nfet gates, 0.94 by 0.15 um a unit) through transmission gates. The bit
weights are trimmed (0.448, 0.69, 0.871 and 0.982 of 1, 2, 4 and 8 units) because the
switch junctions add most to the low bits and code 0 is set high (see Short pulses at
the slow corner).

Once a detector trips, ST falls one gate later and the current goes back to VDD. The
mirror's drain MD always has a path: MSD while TRIG is low, MSF from the trip on (a gate
ahead of MSR turning off) and MSE while ST rises (make before break). A weak keeper holds
each trip until TRIG falls, when MDZ clears it. The detector trips above MD, so the
steering switch stays saturated to the end of the ramp, and no ramp ever pulls the
mirror into triode. This is what keeps a code's width independent of the cycles before
it.

Both mirror currents flow in every cycle, 80 uA in all, because the IREF node cannot be
restored within the 1.5 ns low phase if the mirror is switched. Over a 5 ns cycle that
costs 0.72 pJ at tt.

## Results

All figures are from the schematic, made by `signoff sim signoff/yamtac.toml pulse
--corner CORNER` and `signoff sim signoff/yamtac.toml powerup --corner CORNER`, one
bench at one corner. The pulse bench drives CLK, WRITE, READ and CODE through kit
buffers into the macro's own control cells at the datasheet's clock (5 ns, high 3.5 ns).
It ramps VDD from zero, waits the datasheet's 2 us, writes once at code 10, runs one
cycle that does not pulse (the energy is read over it), and then runs the screen's order:
a preset at code 15, then for each code k from 15 down to 0 a write at k, a read at code
10, a write at k and a read. After that each code is written once more after 1 us with
the clock stopped. The widths are taken at the far cell's word-line pin, through row
15's wl_driver, 115 um of met1 (res_generic_m1) with the other cells' access gates, and
PULSE carries its wire and the 15 other drivers' inputs.

| Corner | Code 0 (ps) | Code 1 (ps) | Code 10 (ps) | Code 15 (ps) | Smallest step (ps) | Band use (%) | Band use after idle (%) | History (%) | Energy of a cycle without a pulse (pJ) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 156.6 | 210.8 | 748.1 | 1019.5 | 45.14 | 73.2 | 74.0 | 23.6 (code 4) | 0.72 | 113 |
| ss_cold | 129.7 | 200.0 | 680.2 | 918.6 | 40.36 | 49.7 | 49.6 | 11.4 (code 10) | 0.64 | 115 |
| ff_hot | 154.5 | 205.8 | 737.2 | 996.6 | 42.83 | 69.0 | 69.2 | 11.9 (code 10) | 0.85 | 108 |
| sf_cold | 152.0 | 218.0 | 758.9 | 1030.9 | 46.15 | 86.2 | 84.1 | 33.6 (code 0) | 0.63 | 108 |
| fs_hot | 146.1 | 196.5 | 691.3 | 934.0 | 40.52 | 52.1 | 57.1 | 49.6 (code 0) | 0.84 | 105 |

Every code of every corner is plotted in `doc/pulse_widths.png`, drawn by
`scripts/plot_datasheet.py` from the five runs above. The rows pulse_monotonic,
pulse_accuracy, pulse_history and pulse_idle_energy are met at all five corners. The
worst band use is at sf_cold, where codes 1 to 3 run 38 to 43 ps long against a band
of 50 ps. The bench costs 105 to 115 CPU seconds a corner, over the plan's 90, because it
needs reltol 1e-4 (see the failure note on the pulse bench's time steps).

The width of a code is the mean of its two writes in the sequence. History is the
widest spread of one code over all its pulses (the two writes, the 32 reads for code
10, the write after idle and, for code 10, the first write after power-up), as a share
of 2% of the code's nominal width or 5 ps, whichever is larger.

The power-up bench ramps VDD from zero over 1 us with the 10 uA already applied, waits
2 us and writes once at code 10. Every node starts at 0 V (IREF is 4.7 mV 1 ns in).

| Corner | Width (ps) | Band use (%) | IREF at the write (mV) | VREF against 0.6 VDD (%) | CPU (s) |
|---|---|---|---|---|---|
| tt | 749.0 | 20.2 | 793.0 | -0.003 | 4.8 |
| ss_cold | 680.7 | 27.3 | 819.6 | -0.005 | 4.1 |
| ff_hot | 738.0 | 12.5 | 758.8 | -0.001 | 3.8 |
| sf_cold | 758.8 | 27.0 | 771.4 | -0.002 | 3.8 |
| fs_hot | 690.3 | 20.6 | 807.5 | -0.004 | 4.2 |

The first write after power-up is also part of the pulse bench's history row, where it
matches code 10's reads within the row's 14.4 ps at every corner.

## Source impedance

The benches put 10 Mohm and 2 pF beside the 10 uA source, the datasheet's minimum. With
1 Gohm instead (`make pulse-1g`, which runs `signoff sim signoff/yamtac.toml pulse
--corner tt --at riref=1G`) the bleed of about 80 nA goes away and every width shortens
by about 0.6%. Every code stays in its band: the band use is 71.2% at tt and 53.1% at
ss_cold (the same command with `--corner ss_cold`), against 73.2% and 49.7% with
10 Mohm, and the history row reads 22.3% and 27.3%. The other corners were not run
with 1 Gohm.

## Short pulses at the slow corner

The output path (the NAND, three inverters, the 16 wl_driver inputs on PULSE and the
word line) loses width on a short pulse at ss_cold, where its rising edges are slow:
a 120 ps event between the two trips comes out at about 85 ps at PULSE and is lost at
the word line. Code 0 is therefore set 2.57 units above the replica, which gives 157 ps
at tt and 130 ps at ss_cold. With 2.32 units code 0 came to 141 ps at tt but only 59 ps
at ss_cold (band use 122%), so code 0 at ss_cold sits about 20 ps above that cliff. The
low bits are trimmed light (45 and 105 ps instead of 60 and 120) so that codes 1 to 3
stay in their 50 ps bands with code 0 raised.

## What was not run

- No mismatch run of the pulse bench has been made. The write deck's benches sample
  pulse_gen with the cell, and they show that the plan's goal of under 2% sigma is
  missed: write_margin at tt gives code 10 from 680 to 818 ps with a sigma of 33 ps
  (4.6%), and read_disturb at ff_hot gives code 15 from 930 to 1065 ps with a sigma of
  36 ps (3.6%) (`signoff sim signoff/yamtac.toml write_margin -j 1 --corner tt
  --samples 30` and `signoff sim signoff/yamtac.toml read_disturb -j 1 --corner ff_hot
  --samples 30`, schematic, 30 fixed-seed samples each). Both rows are still met: the
  worst default pulse is 8.6 times the worst critical width at tt, and no cell flips at
  ff_hot. A hand estimate from the kit's mismatch coefficients says it is likely
  missed at the low codes: each detector's threshold (low-threshold pfet, 1.5 by
  0.35 um, about 8 mV sigma) moves its trip by about 4 ps on the replica's ramp, and
  the 0.6% sigma between the two 40 uA outputs moves the replica's 530 ps ramp by about
  4 ps, which together give roughly 5% sigma at code 0 and 2% at code 10; the 4.6%
  measured at code 10 says that the estimate is low, most likely in the detectors'
  small-device factors. The detectors need more area, which also slows the replica's
  ramp, so the swing and the mirror's overdrive have to be revisited with them.
  Code 0 at ss_cold, which sits near the output path's limit, is the case most exposed
  to it.
- The crossings (fast devices at 1.98 V with high capacitance, and the opposite) were
  not run.
- The part of the width not shared by both edges was read at tt from a plain design
  deck outside the configuration (pulse_gen with the same PULSE and word-line loads,
  TRIG and the code lines from kit buffers), not from a bench row. At code 0 the word
  line is 155.7 ps wide against 117.2 ps between the two detectors' 50% crossings, so
  38 ps come from the logic after the trips, over the plan's 28 ps. The difference
  grows to 101 ps at code 15, because the main detector's output rises more slowly on a
  slower ramp; the bit trims absorb it at tt, and the five corners stay in band.
- The function, write_margin, read_disturb, screen and energy benches all contain
  pulse_gen and have not been rerun with this design.
