# search: flags sampled before the search had finished at ss_cold

With a 3 ns high phase and the flags sampled at fixed times, the ss_cold run counted 32 flag errors. The control cells put the search-line edge about 1.5 ns after the clock edge at ss_cold, and MATCH settled about 2.9 ns after the clock edge, so the samples came before the flags had moved.

The bench now holds the clock high for 4 ns and samples each flag just before the clock falls and again at the end of the following precharge.
