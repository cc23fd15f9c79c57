# sl_driver: search-line edge over 100 ps at the far row

The first driver gated KEY, MASK and SEN in one three-high NAND ahead of a W 6 over 3 output stage, and every driver put about 9 um of gate on the shared SEN. The search bench measured a 10 to 90% rise of 121 ps at row 15 at tt. SEN itself, driven by the control's buffer into all 17 drivers, rose in 770 ps, and the NAND followed it.

KEY and MASK settle before SEN, so they now form the two enables in NOR gates off the timing path. SEN is buffered inside each driver (1.3 um of gate on the shared line), a two-high NAND combines it with the enable, and the output stage is W 12 over 5. The rise at row 15 is now 62 ps at tt and 80 ps at ss_cold.
