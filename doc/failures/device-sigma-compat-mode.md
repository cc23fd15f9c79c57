# Device sigma measured outside signoff's ngspice mode

The first threshold sigmas for the cell were taken with plain ngspice, 200 devices of each
size at tt: 49.3 mV for the 0.42/0.15 um access nfet and 12.4 mV for the 0.84/0.15 um
pull-up. signoff runs every deck in ngspice's hs compatibility mode, and the same decks in
that mode give 57.3 mV and 14.4 mV, 12 to 14% more. The sensitivity sweep and the
weak-cell bench had used the smaller figures, so their two-sigma and four-sigma shifts were
too small. `scripts/device_sigma.py` now writes a .spiceinit that selects the hs mode and
stops if ngspice does not report it, and both benches were rerun with the new sigmas.

Plain ngspice also picks other model bins for multi-finger devices: a copy of a
write-margin run at tt stopped with a negative u0 in the bin of the bitline load
(6.3 um in 15 fingers), while the same deck under signoff ran clean. Plain runs of the
project's decks need the same .spiceinit.
