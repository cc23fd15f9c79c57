# Row 15 powered from a floating node

The first search run with ml8 in row 15 missed match_hold by 206 mV and raised a flag
error, while every stored "1" of row 15 sagged from 1.8 V to 0.9 V within 20 ns. ngspice's
expanded listing (`listing expand`) showed row 15's pull-ups on a node called `xsp.{vdd}`
instead of the search path's VDD.

The new row subcircuit took its supplies after the six 16-bit buses, so VDD was the
105th node of the instance line. ngspice reads a node from about the hundredth position on
that shares a parameter's name (`VDD` against `.param vdd`) as that parameter, and makes a
new net of it. A plain deck with a 100-node subcircuit shows it: with VDD as the 100th node
the net is renamed, as the 99th it is not.

Fix: tcam_row_ml8 and tcam_array take VDD and VSS before their buses (scripts/gen_levels.py),
and the search path's matchline nets are called `ml_N`, not `mlN`, so that none shares
the name of the subcircuit ml8. The search bench at tt then gave 1.021 ns and a match
margin of 729 mV, as before.
