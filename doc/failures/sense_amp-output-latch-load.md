# sense_amp: output latch loaded the two latch nodes unequally

The first cut hung a NAND set-reset latch straight on the StrongARM nodes LN and LP. The NAND input devices sit in different states depending on the stored result (one has its channel inverted, the other is off), so LN and LP carried about 1 fF of difference. With 10 mV at the input the comparator resolved the wrong way at tt, so the systematic offset was above 10 mV before any mismatch.

We now buffer LN and LP with two equal inverters, which are in the same state on both sides during reset, and drive a NOR set-reset latch from them. The sense_offset bench bisects the input difference at a common mode of 1.08 V: `signoff sim signoff/yamtac.toml sense_offset --corner tt` gives a systematic offset of 0.01 mV, and with `--samples 30` a sigma of 5.1 mV (row sense_offset_sigma, schematic).
