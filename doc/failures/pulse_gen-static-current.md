# pulse_gen: the mirror's current flows in every cycle

The energy bench on the whole macro gives 22.6 pJ for one search cycle at tt, against
the 12 pJ of the specification. Between operations the macro draws about 0.76 mA from
VDD, and most of it is the pulse generator's mirror: its 640 uA output is steered to
VDD whenever TRIG is low, so that the mirror's drain and gate stay settled and the
pulse width does not depend on how long the generator was idle. Over a 5 ns cycle
that alone costs about 7 pJ, in searches that never use the generator.

Not fixed yet. The way out is to switch the mirror on only for writes and reads
(from the operation decode, a little ahead of TRIG) and to show that the width still
holds its band after a long idle time, or to run the ramp from a smaller current with
proportionally smaller code capacitors.
