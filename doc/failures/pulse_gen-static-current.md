# pulse_gen: the mirror's current flows in every cycle

The energy bench on the whole macro gives 22.6 pJ for one search cycle at tt, against
the 12 pJ of the specification. Between operations the macro draws about 0.76 mA from
VDD, and most of it is the pulse generator's mirror: its 640 uA output is steered to
VDD whenever TRIG is low, so that the mirror's drain and gate stay settled and the
pulse width does not depend on how long the generator was idle. Over a 5 ns cycle
that alone costs about 7 pJ, in searches that never use the generator.

Fixed in the current pulse_gen. The current now runs from a 10 uA reference into two
mirror outputs of 40 uA, one for each of two ramps (see Pulse generator, Design), and the
bank is sized for that current. The pulse bench integrates pulse_gen's own supply over
one clock cycle that does not pulse: 0.72 pJ at tt (`signoff sim signoff/yamtac.toml
pulse --corner tt`, schematic), of which the 80 uA at 1.8 V over 5 ns is 0.72 pJ. The
other corners are in Pulse generator, Results. The mirror is not switched, because its gate
node cannot be restored within the low phase.
