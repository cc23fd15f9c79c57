# pulse bench: coarse time steps moved the widths by up to 100 ps

The pulse bench runs the screen's sequence and then sixteen stretches of 1 us with the
clock stopped. With the default tolerances and the time step capped at 1 ns (so that
the idle stretches stay cheap), the first run gave code 10 reads between 661 and 759 ps
and code 14 at 920 ps after idle against 990 ps in the sequence. The word line's edges
held only 20 to 35 samples in a 2 ns window, with steps up to 170 ps: the ramps are
nearly linear, so the truncation error allowed long steps across them, and the
detector's trip fell inside one.

Fixed by `.option reltol=1e-4` in the deck, with the step cap at 50 ns. The same deck at
tt then repeats code 10 within 1 ps in all 32 reads and the widths agree within 0.1 ps
with a run capped at 1 ns. At reltol 1.5e-4 the history row read 78% on noise alone,
and at 3e-4 the widths moved by up to 6 ps, so 1e-4 is kept. The cost is about two CPU
minutes a corner on this machine.
