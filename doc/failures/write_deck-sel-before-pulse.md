# Write-margin trials shaped by the wrong edge

The first write-margin bench raised the far row's SEL 250 ps after TRIG, expecting PULSE to be high by then. The pulse generator takes about 560 ps at tt (more at ss_cold) from TRIG to its output edge, so every trial word line rose with PULSE instead of SEL, and the widths that the bisection asked for were not the widths that reached the cell.

Placing a short SEL pulse inside the code-15 PULSE window fixed the timing but not the shape. Through the driver's series nfet, SEL raises the word line much more slowly than PULSE does, so near the critical width the word line was a runt that peaked around 1.2 V at sf_cold, and the measured width moved 3 to 5 ps for each picosecond of SEL. The bisection then ran out of trials at about 4 ps resolution.

The bench now lets a code-15 PULSE raise the word line, as in a real write, and ends the pulse by dropping SEL. SEL and PULSE reach the driver's NAND through equal pfets, so the falling edge matches a real pulse. The first trial of each write measures the delay from the SEL fall to the word-line fall (about 300 ps at sf_cold), and later trials place the SEL fall from it. With a cap of 13 trials a write, 3 samples at each corner and 29 of 30 samples at ss_cold reached 2 ps or better, and one ss_cold sample stopped at 2.16 ps. The cap is now 14 trials, which has not yet been rerun over 30 samples.
