# Search bench

The search bench (`benches/search.sp`) drives the search path of the array through three
searches from the macro's own control cells. Row 15 is `tcam_row_ml8` (ml8 from its
extracted netlist plus eight drawn cells), each of the other 15 rows is an ml_sense on
VREF with a calibrated matchline load, and every row misses in the far column when ROWMISS
and key bit 0 are high. Beside the searches, a spare ml_sense and one searched
cell are driven down in 1 ns plateaus from 0.95 to 0.3 VDD by their own sources, for the
keeper ratio.

## Sequence

CLK and the key come from kit buffers with 50 ps edges. Every high phase is the
datasheet's minimum of 3.5 ns (between the 50% points).

| Phase | Time (ns) | CLK | What it checks |
|---|---|---|---|
| first precharge | 0 to 2 | low | the cared row settles from its initial state |
| search 1 | 2 to 5.55 | high | every row matches: the matchline margin against VREF, every flag rises |
| precharge | 5.55 to 7.5 | low | the flags hold; key bit 0 and ROWMISS rise at 6.5 ns |
| search 2 | 7.5 to 11.05 | high | every row misses by one bit: search time, strobe ratio, VREF dip, search-line edge |
| precharge | 11.05 to 12.55 | low | 1.5 ns, the datasheet's minimum; the flags hold low; the key flips back at 11.8 ns |
| search 3 | 12.55 to 16.1 | high | every row matches right after the miss, while matchlines and mid nodes recharge |
| precharge | 16.1 to 17.55 | low | the flags hold |

The flags are sampled 50 ps before each clock edge. The keeper's 14 plateaus end at 14 ns.

The run used to take 22 ns, with a 5 ns first precharge and 4 ns high phases. With 2 ns
the matchline margins of search 1 came out the same to 0.01 mV at tt and ss_cold, so the
row has settled by then. The precharge before search 2 stays at 2 ns. At 1.5 ns the
replica starts search 2 lower at the slow corners and strobes earlier, and the strobe
ratio fell from 2.01 to 1.72 at ss_cold (failure note "search: a 1.5 ns precharge before
the miss moved the strobe ratio at the slow corners").

The time step stays at 25 ps. Almost every step of the run is held to that limit, so the
cost follows the length of the sequence. At 50 ps (plain ngspice on signoff's 22 ns deck
at tt) the search time moved by 1.05% and the search-line edge read 89.5 ps instead of
72.3 ps. On an intermediate 17.2 ns sequence at tt the edge read 63.5 ps at 5 ps against
73.1 ps at 25 ps, so the figure at 25 ps is about 10 ps pessimistic.

## Figures before and after

Each figure comes from `signoff sim signoff/yamtac.toml search --corner C --samples 0 -j 1`
(schematic cells with ml8 extracted), first with the 22 ns sequence of commit 8b709ea and
then with the 17.55 ns one of commit cfdf0e8. Each cell gives the figure before and after.

| Corner | Search time (ns) | Match margin (mV) | Strobe ratio | VREF dip (mV) | Search-line edge (ps) | Keeper ratio |
|---|---|---|---|---|---|---|
| tt | 1.114 / 1.113 | 730.8 / 730.3 | 1.859 / 1.863 | 30.56 / 30.58 | 72.3 / 73.3 | 10.98 / 11.03 |
| ss_cold | 1.770 / 1.771 | 656.0 / 655.4 | 2.015 / 2.015 | 23.80 / 23.72 | 86.8 / 87.0 | 11.98 / 12.07 |
| ff_hot | 0.845 / 0.846 | 805.5 / 805.8 | 1.716 / 1.710 | 38.20 / 37.98 | 68.7 / 65.5 | 10.58 / 10.62 |
| sf_cold | 1.315 / 1.316 | 657.5 / 657.5 | 2.314 / 2.313 | 25.62 / 25.78 | 85.6 / 86.3 | 18.24 / 18.24 |
| fs_hot | 1.052 / 1.051 | 801.0 / 804.1 | 1.530 / 1.528 | 35.77 / 35.69 | 67.9 / 66.9 | 8.50 / 8.54 |

Flag errors and sequence errors are 0 in every run. The search time moves by at most 0.1%
and every other figure by at most 0.9%, except the search-line edge, whose 10-to-90% time
is spanned by only about three steps and moves by up to 4.7% (ff_hot) as the steps fall
differently on it.

## Cost

A run spends about 4 s setting up the kit's models for the netlist and the rest in the
transient, whose cost follows its length at the 25 ps step. The 17.55 ns sequence takes 847
time steps and 3,017 Newton iterations at tt, against 1,018 and 3,380 for the 22 ns one
(846 and 3,047 against 1,018 and 3,416 at sf_cold). CPU time on this shared machine moves
by 10 to 20% with the load, so the table below comes from running both inlined decks side
by side in plain ngspice (the same decks, with the same figures). The saving is 6 to 15%,
except at sf_cold, where the pair came out even although the run took 11% fewer
iterations. That shows how far a single pair can be off.

| Corner | CPU before (s) | CPU after (s) |
|---|---|---|
| tt | 29.1 | 25.9 |
| ss_cold | 28.5 | 24.3 |
| ff_hot | 26.2 | 24.6 |
| sf_cold | 29.0 | 29.7 |
| fs_hot | 30.0 | 26.7 |

The mismatch runs (`signoff sim signoff/yamtac.toml search --corner C --samples 30 -j 2`,
commit cfdf0e8) took 788 s of CPU for the 31 runs at sf_cold and 890 s at ss_cold, or 25 and
29 s a run with two runs at once, against the plan's 10 s a sample. Both gave no flag error
in any sample. The lowest strobe ratio was 1.86 at sf_cold and 1.52 at ss_cold (row
search_mismatch_strobe, at least 1.3). Reaching 10 s a sample needs a netlist with fewer
instances, since the sequence is now close to the shortest that three searches at the
datasheet's timing allow.
