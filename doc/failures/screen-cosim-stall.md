# screen: the co-simulated controller did not run

The screen bench runs rtl/screen_ctrl.sv in Icarus through ngspice's d_cosim, and its
co-simulation gave no figure. What was found:

1. The bridges and d_cosim each default to a 1 ns delay, which showed up as a lag of
   two events in a small test. The adc_bridge delays are 1 ps, and d_cosim's delay is
   set to the controller's estimated output delay.
2. The start pulse ended together with the falling clock edge that should sample it.
   start now spans one falling edge with 3 ns of margin on each side.
3. The wrapper benches/screen_cosim.v joins the controller's pins into one 35-bit
   input and one 50-bit output vector. A counter in a small test module showed that a
   d_cosim port wider than 32 bits reaches Icarus stuck (the counter counted with 30-bit
   ports and stayed at reset with 35), which is why the controller never saw its clock
   and, with irreversible=1, why the transient stalled near t=0. The bench now runs
   with irreversible=0 and stops with "the controller never finished".
4. The adc_bridge has separate low and high thresholds, so a falling clock goes 1 to
   x to 0, which Verilog counts as two negative edges.

Fixed in the bench: benches/screen_cosim.v now declares the controller's own ports
(none wider than 16 bits; d_cosim takes each port's bits most significant first, which
a small counter test showed), the adc_bridge has one threshold at VDD/2, d_cosim runs
with its default irreversible=1, the transient runs its full length, and the
bisection uses a copy of spice/write_deck.spice whose far cell is the weak one. The
controller now finishes at all five corners; what it reports is in
doc/failures/screen-short-codes.md.
