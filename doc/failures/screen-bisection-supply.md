# screen: the weak cell's bisection ran at 1.8 V at every corner

The screen bench builds its bisection deck from benches/write_margin.sp, which sets
`.param vdd=1.8` for plain runs. The bench placed that line after the corner's header,
and ngspice keeps the last definition of a parameter, so the critical width of the weak
cell was bisected at 1.8 V at ss_cold, sf_cold, ff_hot and fs_hot too, while the code
widths and the co-simulation ran at the corner's supply. It came to light when the same
deck, run by hand with a 1.98 V header, gave 1.8 V waveforms.

Fix: the bench drops the deck's own supply parameter, as signoff does for its decks, and a
test checks that the deck body it builds carries none. The screen figures of earlier runs
at the four corners other than tt rest on bisections at the wrong supply.
