# Critical width set by the word-line edge, not by the cell

With the first cut's sizes (pull-ups 0.42/0.3 um, access devices 0.7/0.15 um) the access
device overpowered the pull-up so far that the cell flipped as soon as the word line was
up. The critical width at tt was 74 to 84 ps over 30 mismatch samples, 1.7 ps sigma, most
of it the word line's own edge, and a 4-sigma cell still wrote below code 0's width at every
corner. The screen could then never report a code for a cell weakened by mismatch.

The pull-ups are now 0.84/0.15 um and the access devices 0.42/0.15 um, so the access device
of the falling node fights a pull-up of comparable strength. The 30-sample spread at tt is
7.8 ps sigma, and the 4-sigma cell implies code 0 against none for the unshifted cell at
tt and ff_hot, code 1 against none at ss_cold, and code 6 against code 1 at fs_hot. The sizing notes ("tcam_cell
sizing") give the runs and the sf_cold case that still misses.
