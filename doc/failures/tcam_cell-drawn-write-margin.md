# tcam_cell: the drawn cell misses the write margin

The cell was sized on its schematic, which has junction areas but no wiring on its
storage nodes, and every write bench (write_margin, weak_code, model, screen and
read_disturb) simulated that schematic, because `signoff/yamtac.toml` gave tcam_cell no
layout. The first drawing put about 0.8 fF of wiring on each storage node (X 0.84 fF,
XB 0.78 fF, a quarter of it X to XB) and had 0.52 um pull-up drains (0.44 um2 against
the schematic's 0.24 um2). A slower write moves the pole nearer, so the mismatch tail at
fs_hot grew long.

With tcam_cell given its layout in every configuration, the calibrated loads carrying the
drawn cells' wiring and no wire estimate left on a line over a drawn cell, the write
deck's nominal cell needed 123.6 / 170.4 / 185.4 ps at tt / ss_cold / fs_hot and 209.2 ps
at ss, 85 C, 1.62 V (the schematic needed 109 / 150 / 151 ps). The 30-sample run
(`signoff sim signoff/yamtac.toml write_margin --corner fs_hot`, and `--corner ss_cold
--at temp=85`) gave a worst ratio of 1.999 at fs_hot, a cell needing 331 ps against its
662 ps code-10 pulse, and 2.14 at ss, 85 C, 1.62 V.

Each step below was run through `weak_code` at the five corners and at ss, 85 C, 1.62 V
(`--samples 0`, the nominal cell and the 4-sigma access device). The last row's tt and
fs_hot widths and its ratios come from the whole `signoff run` of commit afef66e.

| Step | tt | fs_hot | ss, 85 C, 1.62 V | 30-sample worst ratio |
|---|---|---|---|---|
| first drawing, 0.84 um pull-ups | 123.6 / 171.8 ps | 185.4 / 559.9 ps | 209.2 / 425.9 ps | 1.999 at fs_hot, 2.14 at ss, 85 C |
| redrawn storage nodes, 0.84 um | 121.1 / 166.4 ps | 180.0 / 538.9 ps | 203.3 / 408.7 ps | not run |
| redrawn, 0.75 um pull-ups | 115.8 / 154.0 ps | 158.0 / 289.5 ps | 188.8 / 326.4 ps | 3.12 at fs_hot, 2.75 at ss, 85 C |

The redraw contacts each pull-up drain beside its gate (0.285 um long) and crosses the
gap with one short strap a node, which took the storage nodes to 0.75 and 0.70 fF. That
gained only 3%, because X to XB, the gate contacts under the WL rail and the crossing
rows make up most of what is left. The pull-up then had to give way: at 0.75 um it fights
the access device less, so the 4-sigma cell at fs_hot needs 290 ps instead of 539 ps, and
the 4-sigma cell at tt and sf_cold still fails inside the code range. A trial with
0.7 um pull-ups wrote faster again (149 / 245 ps at fs_hot) but left the 4-sigma cell at
sf_cold under code 0, so we kept 0.75 um.

The faster cell also moved the screen_defect case. Its contact resistances put the
critical width on code 4's edge at tt and ss_cold (379 and 372 ps, reported one code
low), so they were re-sized to put it between codes 5 and 6 again (5.45, 6.5 and
4.3 kohm at tt, ss_cold and ff_hot).

Fix: the benches simulate the extracted cell, the layout has short pull-up drains, and
the pull-ups are 0.75/0.15 um in both the layout and the schematic. The write-margin row
runs at five corners and, through write_margin_ss_hot, at ss, 85 C, 1.62 V.
