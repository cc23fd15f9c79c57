# pulse_gen: a code's width depended on the cycles before it

In the first cut the ramp current came from one mirror output of 640 uA, steered into the
ramp while TRIG was high and to VDD while it was low. Once the detector had tripped, the
ramp kept falling for the rest of the 3.5 ns high phase, the mirror's drain followed it
down to a few millivolts, and the 128 um output device went into triode. The gate charge
that it gave up pulled IREF down by up to 80 mV, and the 10 uA diode needed tens of
nanoseconds to restore it. In the screen's order (a write at code k, a read at code 10,
a write at k and a read, for every k from 15 down) code 10 drifted from 760 to 646 ps
over 45 cycles, and codes 0 to 7 came out 46 to 64 ps short, about one code step.

A first try at steering the current back at the trip (T2 became NOR(T1, D1B) and also
drove the precharge) held IREF but lengthened the pulses by 35 to 70 ps. The reason was
found later in the same way as below: the steering and precharge gates took 150 to 200 ps
to rise, and the mirror's drain was left without a path while they did.

Fixed in the current pulse_gen. Each ramp's steering switch is driven by
ST = NOR(T1, D1), so the current leaves the ramp one gate after the detector trips. The
mirror's drain always has a path to VDD: MSD while TRIG is low, MSF as soon as the
detector trips (a gate ahead of MSR turning off), and MSE while ST is still rising (make
before break). The precharge keeps its own signal, T2, so it never fights the ramp. The
detector latches through a weak keeper, so the ramp can be left where it stopped. In the
pulse bench (screen order, then each code after 1 us of idle, and the first write after
power-up) the widest spread of one code is 3.3 ps at tt (code 14), and the history row
reads 11 to 31% of its tolerance at the five corners (see Pulse generator, Results).

On the way, with a 2 um precharge device, ss_cold still missed: code 0 came out 108.7 ps
in the sequence and 121.2 ps after idle (history 249%). The precharge did not finish
within the 1.5 ns low phase at 1.62 V and 0 C, so in the sequence the ramps started a
little below VDD, and code 0, which sits near the output path's limit at that corner,
magnified the difference. A 4 um precharge device brought it to 11.4%.
