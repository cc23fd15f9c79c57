# screen: the macro fails short-code writes that the cell itself would pass

Once the screen bench (schematic, one run per corner) ran the controller to the end at
all five corners, it missed its limit of one step at the slow corners (before the fix
below):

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
cycles, but the pulses grew longer: in the pulse bench driven through the control
cells, code 0 gave 167 ps at tt and 200 ps at ss_cold (band use 93% and 161%). It was
not kept.

Fixed in the control cells (spice/control.spice), for causes 3 and 4: the code lines
come from mux2_4 cells, and WEN and BLPRE_B from buf_16 cells (they were buf_4 and
buf_8 on about 170 um of gate across 16 columns). In the same plain deck at ss_cold,
WEN now rises 0.54 ns after CLK instead of 0.86 ns, the bitline crosses VDD/2 350 ps
before the word line rises instead of 134 ps after it, and code 4 gives 330 ps at the
far cell instead of 216 ps. The pulse bench now drives TRIG and CODE through these
control cells at the datasheet's clock, one code per cycle, so its widths include the
mirror's history (cause 2), which stays in the design: the widths it gives are the
macro's. Screen bench after the fix: 0 steps at all five corners (no code implied
and none reported for this cell).

Cause 2 was fixed later in pulse_gen itself (see the failure note "pulse_gen: a code's
width depended on the cycles before it"): each ramp's current now returns to VDD at its
trip, and the pulse bench runs in the screen's own order, so the widths it gives no
longer depend on the cycles before them. The screen bench has not been rerun with that
pulse_gen.
