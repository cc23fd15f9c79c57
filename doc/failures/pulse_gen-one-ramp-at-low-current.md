# pulse_gen: one ramp at 80 uA could not make code 0

To bring the mirror's energy under 1 pJ a cycle, the first attempt kept the single ramp
with its stepped replica and scaled the current and the bank down by 8 (80 to 90 uA,
unit capacitors of about 5 fF). The bank scaled, but the capacitance that does not
belong to the bank did not: the detector's gate, the precharge and steering devices and
the junctions of the code switches came to 8 to 25 fF, so code 0 needed 180 to 330 ps
at tt where 120 ps is wanted. Three effects added to it:

- The detector (an inverter, about 0.65 V at tt) trips below the mirror's drain (about
  0.8 V behind a steering switch with its gate at VDD). Over the last part of the ramp
  the steering switch is in triode, the drain node with its 10 to 40 fF joins the ramp,
  and the slope falls by a factor of 3 to 5 just before the trip.
- Releasing the precharge pushes the ramp 0.1 to 0.25 V above VDD, about 25 ps at that
  current, which the stepped replica does not see.
- The detector's delay on a ramp is longer than on the replica's step, by more the
  slower the ramp.

A low-threshold pfet detector against a 10 uA load trips above the drain, but its
output rose too slowly at that current (30 to 100 ps late). None of these closed code 0.

Fixed by splitting the current into two equal ramps that start together (see Pulse generator,
Design). The replica ramp carries everything that the main ramp carries except
the bank and code 0's extra capacitors, so the fixed capacitance, the precharge's kick
and the start cancel, and the detector is a low-threshold pfet against a weak nfet,
tripping about 0.8 V below VDD at tt, above the mirror's drain.
