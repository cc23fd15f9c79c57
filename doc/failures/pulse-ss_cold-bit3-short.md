# pulse: at ss_cold the upper code bits add too little width (not monotonic at 7 to 8)

First cut of pulse_gen (current-starved ramp from VDD, binary nfet gate capacitors behind transmission
gates, inverter detector with a stepped replica on the rising-edge path). At tt, ff_hot, sf_cold and fs_hot
every code holds (min step 32 to 54 ps, band use 32 to 53%). At ss_cold the bits 2 and 3 give less width
than the lower bits together: code 4 is 295 ps after code 3 at 276 ps, and code 8 is 483 ps after code 7
at 512 ps, so pulse.min_step_ps is -30 ps (band use 97.9%, just inside).

What was seen while chasing it:
- The ramp slows near the detector's trip point, where the mirror output (MMIR, L = 4, Vov about 0.4 V)
  runs short of headroom behind the steering switch; at 1.62 V and 0 C the trip point (about 0.7 V) is
  close to that limit, and the detector then fires well after the ramp passes its DC threshold
  (up to about 500 ps late for code 15). A wider steering switch (MSR 8 to 20 um) helped the low codes
  and band use but not the step at 7 to 8.
- Holding unused capacitors at VDD (MKP keepers) fixed the same step at sf_cold (a bit newly switched on
  started undercharged); it was not the cause at ss_cold, where the ramp starts at VDD in every window.
- A low-Vt pfet detector (trip about 0.7 V below VDD) kept the mirror in saturation but shortened the
  cold corners by 25% (band use 210 to 220%), so it was dropped.
- The per-bit trims (1, 1, 1.07, 1.1) were set at tt only.

Next to try: more mirror headroom at the trip point (a shorter or wider mirror with a larger reference
for the same mismatch, or a cascode held from IREF), then retrim the bit weights at tt and ss_cold together.

A second attempt kept the ramp's circuit and tried a wider mirror (8 by 4 um) with its
drain held at VDD, which gave even steps at tt and ss_cold but added about 250 fF of
drain to the ramp (code 0 near 530 ps), and a cascode biased from IREF, which brought
the short step back. Neither was kept.

Fix: the capacitors of bits 2 and 3 were resized together over all five corners instead
of at tt alone, to 1.18 and 1.28 times their binary share, which makes up for the
ramp's slower end at low supply and cold. The pulse bench then gives a smallest step
of 45.8, 17.5, 53.7, 45.3 and 36.8 ps and a band use of 55, 74, 80, 75 and 53% at tt,
ss_cold, ff_hot, sf_cold and fs_hot. The weights now follow the ramp's shape rather
than a binary ratio, so a change to the mirror or the detector needs them checked again.
