# Read bump read from the start-up glitch

While sizing the cell, the read-stress deck started the transient with `uic` from the stored state. With `uic` only the four storage nodes had initial values, and the first few picoseconds pulled the low node up by about 0.5 V at ff_hot before the bitlines and devices settled. That glitch was the reported bump, the same in every mismatch sample. The decks now start from an operating point with `.ic` (no `uic`), and the bump at ff_hot is about 240 mV with a cell ratio of 1.71.
