# Read-disturb bench reported misreads at tt

The read-disturb bench first fired SAE_BL at 2.8 ns and read RX and RY at 3.2 ns. The kit buffer that drives SAE_BL into both sense amplifiers gives a slow edge, so at 3.2 ns the latches had not yet flipped their outputs, and the states whose read value differed from the power-up value counted as misreads. SAE_BL now rises at 2.2 ns, about 400 ps after the code-15 word line has fallen at ff_hot and tt, which leaves the latches 1 ns to settle.
