# screen: the co-simulated controller does not run

The screen bench runs rtl/screen_ctrl.sv in Icarus through ngspice's d_cosim. Three
problems were met, and the last is not solved.

1. The bridges and d_cosim each default to a 1 ns delay, which showed up as a lag of
   two events in a small test. The adc_bridge delays are now 1 ps, and d_cosim's delay
   is set to the controller's estimated output delay.
2. The start pulse ended together with the falling clock edge that should sample it,
   so the controller never left its idle state. start now spans one falling edge with
   3 ns of margin on each side.
3. With d_cosim's default irreversible=1 the transient stalls near t=0, even with the
   controller and its bridges alone in a deck (60 ns not reached in two minutes). With
   irreversible=0 the deck runs to the end, about 7 minutes for 260 ns with the macro,
   but the controller's outputs stay at their reset values after start. The same
   module in plain Icarus with the same clock, reset and start launches PRESET at the
   first falling edge, so the logic itself works. A three-bit combinational module
   passed through d_cosim correctly in an earlier test, so the difference lies in the
   clocked module or the larger vectors, and has not been found yet.

Until it is, screen.code_error_steps has no value and screen_cosim stands in
signoff/pending.
