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
ramp's trip ends it (P0B = NAND(DRB, D1C), then three inverters to PULSE). At tt the
replica trips about 0.7 ns after ST rises, so code 15 ends about 2 ns after TRIG.

The replica carries everything that the main ramp carries (precharge device, steering
switch, detector, the junctions of the code switches) except the code bank and code 0's
extra capacitors MCX. The two ramps therefore differ only by the bank's charge, and the
fixed capacitance, the precharge's kick at release and the detector's delay appear on
both edges. Code 0's width comes from MCX (3.78 units), and the bank adds binary unit
gate capacitors (nfet gates, 0.94 by 0.15 um a unit) through transmission gates. The bit
weights are trimmed (0.54, 0.963, 1.19 and 1.3 of 1, 2, 4 and 8 units) because the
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

All figures are from the pulse and power-up benches in `signoff run
signoff/yamtac.toml` on commit afef66e, one bench at one corner (pulse_gen schematic,
the far cell drawn). The pulse bench drives CLK, WRITE, READ and CODE through kit
buffers into the macro's own control cells at the datasheet's clock (5 ns, high 3.5 ns).
It ramps VDD from zero, waits the datasheet's 2 us, writes once at code 10, runs one
cycle that does not pulse (the energy is read over it), and then runs the screen's order:
a preset at code 15, then for each code k from 15 down to 0 a write at k, a read at code
10, a write at k and a read. After that each code is written once more after 1 us with
the clock stopped. The widths are taken at the far cell's word-line pin, through row
15's wl_driver, 115 um of met1 (res_generic_m1) with the other cells' access gates, and
PULSE carries its wire and the 15 other drivers' inputs.

| Corner | Code 0 (ps) | Code 1 (ps) | Code 10 (ps) | Code 15 (ps) | Smallest step (ps) | Band use (%) | Band use after idle (%) | History (%) | Energy of a cycle without a pulse (pJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 148.2 | 200.1 | 717.7 | 976.1 | 38.62 | 56.3 | 56.4 | 20.9 (code 13) | 0.72 |
| ss_cold | 108.4 | 187.1 | 663.8 | 895.1 | 37.85 | 61.2 | 61.2 | 31.1 (code 0) | 0.64 |
| ff_hot | 146.7 | 194.8 | 709.2 | 958.3 | 39.47 | 53.4 | 55.0 | 24.0 (code 10) | 0.86 |
| sf_cold | 134.5 | 202.2 | 721.0 | 978.6 | 42.60 | 55.7 | 55.8 | 11.6 (code 10) | 0.64 |
| fs_hot | 145.8 | 193.3 | 678.5 | 913.2 | 37.42 | 52.3 | 52.2 | 13.2 (code 10) | 0.85 |

Every code of every corner is plotted in `doc/pulse_widths.png`, drawn by
`scripts/plot_datasheet.py pulse` from the same run. The rows pulse_monotonic,
pulse_accuracy, pulse_history and pulse_idle_energy are met at all five corners. The
worst band use is at ss_cold, where code 15 runs 125 ps short against a band of 204 ps.
The bench cost 112 to 122 CPU seconds a corner when it was last timed one run at a
time, over the plan's 90, because it needs reltol 1e-4 (see the failure note on the pulse
bench's time steps).

The width of a code is the mean of its two writes in the sequence. History is the
widest spread of one code over all its pulses (the two writes, the 32 reads for code
10, the write after idle and, for code 10, the first write after power-up), as a share
of 2% of the code's nominal width or 5 ps, whichever is larger.

The power-up bench ramps VDD from zero over 1 us with the 10 uA already applied, waits
2 us and writes once at code 10. Every node starts at 0 V (IREF is 4.1 mV 1 ns in).

| Corner | Width (ps) | Band use (%) | IREF at the write (mV) | VREF against 0.6 VDD (%) | CPU (s) |
|---|---|---|---|---|---|
| tt | 718.7 | 0.9 | 768.4 | -0.003 | 4.2 |
| ss_cold | 666.7 | 37.0 | 791.8 | -0.005 | 4.5 |
| ff_hot | 711.6 | 5.9 | 738.6 | -0.001 | 4.0 |
| sf_cold | 721.3 | 0.9 | 747.5 | -0.002 | 4.6 |
| fs_hot | 678.5 | 28.8 | 783.1 | -0.004 | 4.3 |

The first write after power-up is also part of the pulse bench's history row, where it
matches code 10's reads within the row's 14.4 ps at every corner.

## Source impedance

The benches put 10 Mohm and 2 pF beside the 10 uA source, the datasheet's minimum. With
1 Gohm instead (`make pulse-1g`, which runs `signoff sim signoff/yamtac.toml pulse
--corner tt --at riref=1G`) the bleed of about 80 nA goes away and every width shortens
by about 0.6%. Every code stays in its band: the band use is 54.1% at tt against 56.3%
with 10 Mohm, and the history row reads 20.2%. The other corners were not run with
1 Gohm on the final sizes; with the first sizing of this design, ss_cold gave 53.1%
with 1 Gohm against 49.7% with 10 Mohm.

## Crossings

The pulse bench was also run outside the configuration at the two crossings, as a
plain deck: the tt deck that signoff wrote, with the kit's model files and supply
swapped by hand. Both hold:

| Crossing | Band use (%) | History (%) | Smallest step (ps) | Code 0 (ps) | Code 15 (ps) |
|---|---|---|---|---|---|
| ff, 1.98 V, 85 C, res and cap high | 52.2 | 22.5 | 40.04 | 146.1 | 958.1 |
| ss, 1.62 V, 0 C, res and cap low | 61.3 | 31.3 | 37.20 | 109.1 | 895.0 |

The ramp capacitance is MOS gate capacitance, which follows the transistor corner, so
the passives' corner moves the widths by under 1 ps here.

## Short pulses at the slow corner

The output path (the NAND, three inverters, the 16 wl_driver inputs on PULSE and the
word line) loses width on a short pulse at ss_cold, where its rising edges are slow:
a 120 ps event between the two trips comes out at about 85 ps at PULSE and is lost at
the word line. Code 0 is therefore set high, 148 ps at tt and 108 ps at ss_cold. In an
earlier sizing, lowering code 0 from 157 to 141 ps at tt took it from 130 to 59 ps at
ss_cold (band use 122%), so code 0 at ss_cold sits close to that cliff, and in that
sizing a 2 um precharge device left code 0 at ss_cold 12.5 ps shorter in the sequence
than after idle. The
low bits are trimmed light (about 50 and 110 ps instead of 60 and 120) so that codes 1
to 3 stay in their 50 ps bands with code 0 raised.

## Mismatch

The first sizing of the two-ramp design (MREF 3 by 2 um, detector pfet 1.5 by 0.35 um
against an nfet of 0.42 by 1 um, second stages and NOR gates near minimum) gave code 10
a sigma of 33 ps (4.5%) at tt in write_margin's 30 samples, against the plan's 2%. To find the
cause, a plain deck outside the configuration (pulse_gen with the PULSE and word-line
loads of the pulse bench, TRIG and the code lines from kit buffers, code 10 at tt) was
run with the kit's mismatch switched on, one seed a run:

| Sizes | Seeds | Sigma of code 10 | Replica ramp (ps) |
|---|---|---|---|
| first sizing | 20 | 4.2% | 530 |
| mirror area 4 times | 20 | 4.3% | |
| detector area 4 times | 20 | 3.6% | |
| detector 4 times, its second stage and NOR gate 2 times | 20 | 2.5% | |
| detector 4 times, second stage and NOR gate 4 times | 20 | 2.4% | |
| the same with the mirror 4 times | 20 | 1.9% | |
| the same, bank re-centred | 30 | 2.2% | 1180 |
| detector pfet 2 times, nfet 4 times, the rest as above (final) | 20 | 2.5% | 700 |

The small logic gates right after each trip turned out to matter as much as the
detectors. The largest detector also made the replica ramp 1.2 ns long, which pushed
code 10's falling edge past the 2.5 ns window of write_margin's first transient (its
30 runs failed to measure), so the final sizes take the detector pfet at 3 by 0.35 um
against 0.84 by 1 um, with the second stage (3.36 and 1.68 um), the NOR gate (4 and
1.68 um) and the mirror (6 by 4 um a finger) kept large. The same plain deck gives
them 2.3% (30 seeds). In the write deck's 30 fixed-seed samples, code 10 at tt runs from
668 to 759 ps with a sigma of 21 ps (2.9%), and code 15 at ff_hot from 913 to 1001 ps
with a sigma of 20 ps (2.1%), so the plan's 2% is still missed by a little
(`signoff sim signoff/yamtac.toml write_margin -j 1 --corner tt --samples 30` and
`signoff sim signoff/yamtac.toml read_disturb -j 1 --corner ff_hot --samples 30`,
schematic). Both rows are met: in the run of commit afef66e (drawn cell) the worst
default pulse is 5.32 times the worst critical width at tt, and no cell flips at ff_hot.

The 300-sample run is `make pulse-mismatch`: the code10_width bench of
`scripts/sweeps.toml` (`benches/code10_width.sp`, the write deck with one write at code 10
and SEL high) at tt with 300 fixed-seed mismatch samples, about 2.6 s of CPU a sample.
Code 10 at the far cell's word-line pin has a mean of 715.9 ps and a sigma of 18.2 ps,
2.54% of the mean, with samples from 667 to 761 ps (commit afef66e, drawn cell). That misses the plan's
2%, so row pulse_code10_sigma of the sweep fails and pulse_mismatch stays in
`signoff/pending`.

## What was not run

- No mismatch run of the pulse bench itself has been made. The 300-sample run uses one
  write at code 10 in the write deck (see Mismatch).
- The part of the width not shared by both edges was read at tt from a plain design
  deck outside the configuration (pulse_gen with the same PULSE and word-line loads,
  TRIG and the code lines from kit buffers), not from a bench row. At code 0 the word
  line is 147.9 ps wide against 112.5 ps between the two detectors' 50% crossings, so
  35 ps come from the logic after the trips, over the plan's 28 ps. The difference
  grows to 70 ps at code 15, because the main detector's output rises more slowly on a
  slower ramp; the bit trims absorb it at tt, and the five corners stay in band.
- The function, screen and energy benches contain pulse_gen and have not been rerun with
  this design, and write_margin has been rerun at tt only.
