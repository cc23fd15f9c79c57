# Stored states of ml8's cells on its extracted netlist

The first run of the ml8 bench stopped in ngspice with ".ic syntax error" on the line that
sets the stored states of row 15's columns 8 to 15. The search bench named those nets as
in the schematic, `xsp.xrow15.xml8.xcell0.x`, but ml8 is simulated from its extracted
netlist, which is flat: the same net is `xcell0_x` inside ml8, so the full name is
`xsp.xrow15.xml8.xcell0_x`. signoff does not rename nets in `.ic` lines.

Fix: the search bench sets ml8's cells and row 15's sense-amplifier latch by their flat
names (`benches/search.sp`). Both configurations give ml8 its layout, so the bench always
meets the extracted netlist. A run with `--schematic` would need the hierarchical names
back.
