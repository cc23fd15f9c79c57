# control: SAE_BL too weak for 32 sense amplifiers

The first function run at tt read every bit of row 15 as 1. SAE_BL came from a
buf_4, and its load is the tails and reset devices of 32 sense amplifiers (7.4 um
of gate each, about 0.4 pF with the wire). It rose by only 0.9 V in the 600 ps
between the end of the word-line pulse and the falling clock edge, so the latches
never fired cleanly and kept their reset state.

SAE_BL is now driven by a buf_16, and the function bench runs with the clock high
for 3.5 ns, which covers a code 15 read (see the datasheet's timing table).
