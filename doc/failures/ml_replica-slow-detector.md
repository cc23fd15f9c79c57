# ml_replica: detector too slow to fire SAE_ML

The first detector was a pfet W 0.42 L 0.5 against an nfet W 1.5, loaded by a 4.5 um buffer. Its trip point sits close to the nfet threshold, so near the trip both devices carry little current and the weak pfet charged the buffer input slowly. At tt SAE_ML came about 780 ps after the replica matchline crossed 0.3 VDD, the sense ratio (strobe time over the slowest row's crossing time, both from the search-line edge) was 5.4 and the search time 1.59 ns.

The detector is now a pfet W 1 L 0.15 against an nfet W 4 (trip near 0.41 VDD at tt, 0.37 to 0.43 VDD over the corners), it drives a small first buffer stage, and the strobe driver is a pfet W 20. The sense ratio is now 3.0 at tt (2.6 to 3.4 over the corners), and the search time 0.97 ns at tt.
