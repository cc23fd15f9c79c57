# ml_replica: bus ports lost from the netlisted subcircuit line

ml_replica has 37 ports, so xschem wraps the commented top .subckt line onto a second line that starts with `*+`. The netlist rule uncomments only the first line, so the subcircuit came out with three ports and the bus ports stayed in a comment.

The rule must also uncomment the `*+` lines that follow the .subckt line and turn their commas into spaces, for example with the extra sed expression `/^\.subckt /,/^\*\.[io]/{s/^\*+ /+ /;s/,/ /g}`. Until the rule has it, build/xschem/ml_replica.spice must be made with that expression.
