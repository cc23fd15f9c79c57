# Instances dropped from the included write deck

When signoff inlined spice/write_deck.spice into a bench, two instance lines disappeared without a message: the row driver `xdriver ... wl_driver` and the bitline drain load `xdrains ... sky130_fd_pr__nfet_01v8`. The word line was then undriven and the bitlines lighter than intended. Other instance lines in the same file, including other `wl_driver` instances, were kept.

Renaming them to `xrow_driver` and `xother_drains` brought both back. We did not find the rule behind it; check the inlined run.sp (under the run folder) for every instance of an included level.
