# sense_amp: systematic offset of the drawn cell

Once the dummies had moved off DN (note "sense_amp: input pair dummies on DN"), the
extracted sense_amp still had a systematic offset of +42 mV, where the schematic has
-0.01 mV. The StrongARM stage is decided by the race between DN and DP, so capacitance
that one of them carries and the other does not shows up at the input. We made DN's
and DP's capacitances equal in copies of the extracted netlist, one group at a time, to
find the causes, and changed the layout step by step:

| Step | Offset (mV) |
|---|---|
| dummies on diffusions of their own | 42.0 |
| SAE contact moved away from DN's metal2 line, TAIL track put between DN and DP | 37.2 |
| DP region drawn 0.56 um long, twice a DN end region, for equal diffusion area | 25.8 |
| trial: pair split into two mirrored strips at the DP region | 21.1 |
| reset devices mirrored with DN and DP at their outer ends, SAE from the middle (split pair) | 16.8 |
| DN and DP side by side between two TAIL lines (split pair) | 5.3 |
| single strip again, with the last two steps | 9.9 |
| DN and DP contacts kept off the VSS rail, dummy contacts next to the strip 0.5 um long | 8.4 |

Each figure comes from the sense offset deck run in plain ngspice at tt, with no
mismatch and with `build/extracted/sense_amp.spice` from `signoff extract
signoff/ml8.toml sense_amp` in place of the schematic.

The causes were these. In an A B B A strip DN has the two end regions and DP the single
middle one, so DN had twice DP's diffusion. SAE's metal2 line ran beside DN's, and
DN's line crossed a tail gate for longer than DP's, so the SAE edge kicked DN more than
DP. DN's track ran next to the VSS rail and DP's did not, and DN had one more contact
column under the rail.

What is left comes mostly from DN's larger wiring capacitance to VSS (0.61 fF against
0.29 fF), from the strip's ends, which face the dummies, and from the rail. Made equal
in the netlist, it leaves 1.7 mV. The split pair, which gives DP two ends of its own,
was about 5 mV better than the single strip. We kept the single strip, in which the
four fingers share one diffusion and one centroid, and the split is the change to make
if the offset comes to matter more.
