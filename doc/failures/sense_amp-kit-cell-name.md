# sense_amp: a kit cell of the same name

The first run of the layout script drew over the wrong cell. The kit's SRAM library
(`libs.ref/sky130_sram_macros/mag`) has a cell named sense_amp, which is on Magic's
search path from the kit's magicrc, so `load sense_amp` read that cell and our
rectangles were painted over it, and the saved ml_sense used it as its subcell.

The script now takes the SRAM folder off the search path and puts `build/layout` first
before it creates or reads our sense_amp, and it loads cells by their path in
`build/layout`. The saved ml_sense names sense_amp without a path, and signoff reads
ours: LVS of ml_sense against its schematic passes with 29 devices. A script that
loads sense_amp by name must do the same (`draw_ml_sense` does it).
