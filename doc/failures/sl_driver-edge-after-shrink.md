# sl_driver: far-row edge over 100 ps after the energy cut

Once SEN came from one tree, the driver was cut to a NAND with a pfet of 0.6 and nfets
of 1.2 and an output stage of W 6 over 1.5. The search bench measured a far-row edge of
94 ps at tt and 120 ps at ss_cold (`signoff sim signoff/yamtac.toml search --corner
ss_cold --samples 0`).

Reruns of that ss_cold deck in plain ngspice showed that the SEN buffer hardly matters
(buf_16 in place of buf_8 gave 117 ps), while the output pfet and the NAND's series
nfets set the edge: W 8 gave 100 ps, and W 10 with nfets of 2.0 gave 87 ps. The driver
now has the latter, and the edge is 72 ps at tt and 87 ps at ss_cold.
