# Instances dropped from the included write deck

When signoff inlined spice/write_deck.spice into a bench, two instance lines disappeared without a message: the row driver `xdriver ... wl_driver` and the bitline drain load `xdrains ... sky130_fd_pr__nfet_01v8`. The word line was then undriven and the bitlines lighter than intended. Other instance lines in the same file, including other `wl_driver` instances, were kept.

Renaming them to `xrow_driver` and `xother_drains` brought both back. We did not find the rule behind it; check the inlined run.sp (under the run folder) for every instance of an included level.

## Second look

The loss was not reproduced. In a copy of the tree with the old names put back
(`xdriver` in spice/write_deck.spice, `xdrains` in spice/loads.spice),
`signoff sim signoff/yamtac.toml cal_bl --corner tt --samples 0` (signoff 1.6c) kept
both lines in the inlined run.sp. A small configuration whose deck includes a level
with `xdriver ... wl_driver` and `xdrains ... sky130_fd_pr__nfet_01v8` kept them too.
The file that lost them was never committed, so that exact text cannot be rerun, and
the cause stays unknown. No 'tool:' row stands for it, since signoff keeps the lines now.
