# search: a 1.5 ns precharge before the miss moved the strobe ratio at the slow corners

To shorten the search bench, every low phase was first cut to the datasheet's minimum of
1.5 ns, including the one between search 1 (all rows match) and search 2 (all rows miss
by one bit). At tt, ff_hot and fs_hot every figure stayed within about 1%, but at the slow
corners search 2 strobed much earlier (`signoff sim signoff/yamtac.toml search --corner C
--samples 0 -j 1`, schematic):

| Corner | Strobe ratio, 2 ns before search 2 | Strobe ratio, 1.5 ns | Search time (ns) |
|---|---|---|---|
| ss_cold | 2.01 | 1.72 | 1.770 to 1.743 |
| sf_cold | 2.31 | 1.98 | 1.315 to 1.302 |

The replica matchline discharges in every search, so it must be restored in the low phase
that follows. At 1.5 ns it starts search 2 lower at the slow corners, SAE_ML fires sooner,
and the ratio of the strobe time to the slowest single-miss crossing falls.

The low phase before search 2 is back at 2 ns, so the strobe rows keep the case they had
(with every figure within 0.4% of the 22 ns sequence at ss_cold and sf_cold). Note that a
search right after another search at the minimum low time is therefore not covered by the
strobe rows. The nominal ratio is still above 1.3 in that case, but it has not been run with
mismatch.
