# screen: the macro fails short-code writes that the cell itself would pass

The screen bench (schematic, one run per corner) now runs the controller to the end at
all five corners. It misses its limit of one step at the slow corners:

| Corner | Weak cell's critical width | Code implied | Code reported | Steps |
|---|---|---|---|---|
| tt | 83.3 ps | none | 0 | 1 |
| ss_cold | 96.2 ps | none | 4 | 5 |
| ff_hot | 73.9 ps | none | none | 0 |
| sf_cold | 75.9 ps | none | 2 | 3 |
| fs_hot | 95.9 ps | none | none | 0 |

The critical width comes from the write deck, where the bitlines are settled long
before the word line rises; the code widths come from the pulse bench. A plain deck of
the same row-15 macro with the controller's sequence as PWL sources (tt, five writes
at codes 10, 0 and 1, outside the configuration) showed three differences from those
two benches:

1. The word-line pulses in the macro are shorter than in the pulse bench: at the far
   cell, code 0 gave 95 to 97 ps (pulse bench 132 ps), code 1 137 to 138 ps (178 ps),
   and code 10 from 653 ps at the first write down to 616 ps at the fifth (777 ps).
   A code-0 pulse peaks at only 1.62 V.
2. Once the ramp is down, pulse_gen's mirror has nowhere to take its 640 uA from: its
   drain MD falls from 0.86 V to about 10 mV, the 128 um mirror device goes into
   triode, and the gate charge it gives up pulls IREF down by up to 80 mV. The 10 uA
   diode recovers over tens of nanoseconds, so each width depends on the TRIG high
   times before it. In the pulse bench's cells, with a 3.5 ns TRIG high time as in
   the macro, code 10 fell from 735 to 700 ps over ten cycles.
3. The code lines CSEL[3:0] come from mux2_1 cells, which do not hold them against
   the ramp's coupling through the wide code switches: CSEL[3] drops to 1.55 V during
   the ramp. The pulse bench drives CODE through buf_2 cells instead.
4. In a write the bitlines cross VDD/2 at the same moment as the word line (tt), so a
   short pulse loses its first part. The write deck, which gives the critical width,
   has the bitlines settled first.

At tt the weak cell's X half failed to write 1 at code 0 (95 ps, 1.62 V peak) against a
critical width of 83 ps.

A first fix was tried in pulse_gen and not kept: T2 became NOR(T1, D1B), so the mirror
current is steered back to VDD through MSD as soon as the detector trips, with a small
nfet finishing the ramp. IREF then stayed within 1 mV and code 10 within 5 ps over ten
cycles, but the extra stages slowed TRIG to the word line to 1.1 ns at ss_cold, the
code-15 pulse at ss_cold and sf_cold no longer ended inside its window in the pulse
bench, and code 0 grew to 165 ps at tt (band use 89%).

Open. What the fix needs: pulse_gen steering back at the trip without slowing the
start path; CSEL driven by a cell that holds it; the write word line started only
after the bitlines have settled (a delay on TRIG for writes, inside the high-time
budget); and a pulse bench that drives CODE and TRIG through the macro's own control
path and measures widths over repeated cycles.
