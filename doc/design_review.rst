Design review findings
======================

The plan was reviewed before circuit work, and again in a second pass over the
plan and the specification. Each finding below is a failing case that the
reviewers worked through by hand. The table keeps the case, how bad it is, what
we changed, and the bench or run that now shows it. Where a finding is not yet
covered, the row says so and why; the same item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica matchline was lighter than a fully cared row. At ff_hot the
       matching stacks of a cared row have their data device on, so their mid
       nodes add 10 to 25% charge to the falling matchline, and the replica's
       time advantage shrinks to nothing.
     - medium
     - The replica is built as a fully cared row: data gates on, search gates
       off, dummy gates keep 17 loads on every search line, and SL_R is loaded
       like a column line.
     - search bench, all-care row 15 after a long precharge, with
       ``search.sense_margin_ps`` at every corner.
   * - R2
     - Sixteen latches kick VREF at once when SAE_ML fires. With 100 fF of
       decoupling VREF dips about 0.3 V and the slowest missing row reads as a
       match. A bench with one live latch never sees it.
     - high
     - VREF carries at least 1 pF of MOS decoupling, and the search and
       function benches keep all 16 ml_sense instances on VREF.
     - search bench with all 16 rows missing by one bit, flags checked and
       ``search.vref_dip_mv`` printed; function bench on the whole macro.
   * - R3
     - A critical-width bisection on the critical-row netlist costs about
       127 s a sample, or 320 CPU minutes for the write-margin row alone.
     - high
     - One small write deck (far cell, its real word-line driver, column 15's
       write path, pulse_gen, calibrated loads) serves write_margin,
       read_disturb and the model. The bisection starts at the corner's
       nominal width.
     - write_margin run time per sample, in the bench log.
   * - R4
     - The CI budget was added up wrongly and missed fault reruns, the drawn
       block's own configuration and the builds.
     - high
     - Budget table redone with every term. Circuit faults aim at short
       benches, and the co-simulated screen starts at the default code.
     - CI wall time, printed by ``.ci/run`` at every landing.
   * - R5
     - The default pulse ratio was budgeted at exactly 2.0 with no term for
       pulse_gen mismatch, so the worst sample could give 1.7 to 1.9.
     - high
     - Default code 10 (720 ps). Mirror and detector of pulse_gen sized for
       under 2% sigma of width.
     - write_margin (its samples include pulse_gen). The pulse mismatch run
       outside CI is not yet recorded.
   * - R6
     - Pulse accuracy was budgeted only at code 0 and tt. At ss_cold codes 1
       to 3 leave their band by up to 15 ps.
     - high
     - The part of the width not shared by both edges is held under 28 ps at
       tt, and all 16 codes are budgeted at ss_cold and ff_hot.
     - pulse bench (``pulse_accuracy``) at every corner.
   * - R7
     - Pulse width follows both supply and the capacitor corner. At the
       crossing of fast devices, 1.98 V and high capacitance, code 15 reaches
       about 1330 ps.
     - high
     - The ramp capacitance is MOS gate capacitance, which follows the
       transistor corner, with a threshold that does not follow VDD.
     - not yet covered: the crossing runs of the pulse bench outside CI are
       not recorded yet.
   * - R8
     - The replica had no keeper while every real matchline fights one. At
       sf_cold the keeper cuts the replica's margin from 1.6 to 1.2.
     - medium
     - ml_replica carries the precharge and conditional keeper of ml_sense.
     - search bench at sf_cold and ss_cold with ``search.sense_margin_ps``.
   * - R9
     - A read-back judged on the whole word misses one failing half: every
       other half flips, so the word read is not the old word.
     - high
     - A write fails when any half reads back its old value: RX and RY are
       compared bit by bit with the word just written, OR-reduced.
     - partly: the compare is in ``rtl/screen_ctrl.sv`` and the screen
       bench runs it against the row-15 macro at five corners
       (``screen.code_error_steps``, met), but with a weak cell that fails
       at no code, so no failing half reaches the compare there. The controller bench with a wrong half planted at each
       position is not built.
   * - R10
     - After reset a row may hold don't-cares, so at the start code some
       halves do not move, and a half that never writes is reported one code
       late.
     - medium
     - The controller writes the opposite word once at the start code before
       the loop.
     - partly: the preset write is in ``rtl/screen_ctrl.sv`` and runs in the
       screen bench at five corners, which starts from the macro's reset
       state; the controller bench and screen_model, which would show the
       late report on a row left with don't-cares, are not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The replica's race is checked only without mismatch. With a row stack
       20% weak and a replica stack 15% strong at sf_cold, a single-miss row
       is latched as a match, yet every search row passes.
     - high
     - A fixed-seed mismatch run of the search bench at sf_cold and ss_cold,
       with wrong flags held to zero and the SAE_ML time margin to 30%.
     - search bench with 30 fixed-seed mismatch samples at sf_cold and
       ss_cold (rows ``search_mismatch_flags`` and
       ``search_mismatch_strobe``): no wrong flag, and a strobe ratio of at
       least 3.06 and 2.58. The case does not arise in this design, whose
       keeper is at least 16 times weaker than one stack, not one third.
   * - S2
     - A controller clocked on the rising edge changes WRITE, ADDR, DATA or
       CODE while CLK is high, after the macro has started the operation.
     - high
     - Every macro input must be stable while CLK is high. screen_ctrl
       launches its outputs on the falling edge, and the co-simulation gives
       them an output delay.
     - partly: the falling-edge launch is in ``rtl/screen_ctrl.sv`` and the
       rule in the datasheet, and the screen bench runs the controller with an
       estimated output delay of 0.6 ns at five corners; the routed output
       delays wait for the controller's flow.
   * - S3
     - The stated CLK high time (longest pulse plus 0.5 ns) is too short for
       a search or a code 15 read at ss_cold, and no low time is given.
     - high
     - The datasheet gives minimum high and low times for every operation,
       and the function bench runs at them.
     - function bench, which runs at the datasheet's minimum high and low
       times (3.5 and 1.5 ns) and met at all five corners.
   * - S4
     - A decoder that swaps ADDR[0] and ADDR[1] still selects row 15 right,
       so a bench built around row 15 passes.
     - high
     - The function bench steps the transistor-level decoder through all 16
       addresses and checks that only the addressed word line pulses; any
       other word line counts as an error.
     - function bench (``function.errors``), and the planted fault
       ``tests/faults/decoder_swapped_address.patch``.
   * - S5
     - The extracted row is planned at three corners while search time is
       bound at all five.
     - medium
     - The extracted row's search time and flags run at all five corners.
     - not built yet: the drawn ml8 and its configuration are pending.

Review of the first cut: pulse generator
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - After each ramp the mirror's drain collapsed and IREF dipped 80 mV, so
       in the screen's order code 10 drifted from 760 to 646 ps over 45 cycles
       and codes 0 to 7 came out about one step short.
     - high
     - Each ramp's current returns to VDD one gate after its detector trips,
       the mirror's drain always has a path, and the detector trips above the
       drain, so the mirror stays in saturation.
     - pulse bench in the screen's order with each code again after 1 us of
       idle and code 10 after power-up (row ``pulse_history``, every corner).
   * - D3
     - pulse_gen's 640 uA mirror cost about 5.4 pJ in every search cycle.
     - high
     - Two ramps of 40 uA from one 10 uA reference, with the bank sized for
       that current.
     - pulse bench, energy over a cycle that does not pulse (row
       ``pulse_idle_energy``, every corner). The whole-macro energy bench has
       not been rerun with this pulse_gen.
   * - D4
     - The 1 Mohm beside the IREF source took 0.95 uA, so every code was
       centred on 9.05 uA.
     - medium
     - The datasheet asks for at least 10 Mohm and the benches use 10 Mohm
       and 2 pF.
     - pulse and power-up benches; a recorded pulse run at tt with 1 Gohm.
   * - D8
     - No bench started from zero, so the wait after power-up was unknown.
     - medium
     - The datasheet gives a wait of 2 us after VDD is up.
     - power-up bench (rows ``powerup_width`` and ``powerup_vref``, every
       corner), which ramps VDD from zero with IREF applied.
   * - D10
     - The pulse bench's word line used ideal resistors and PULSE had no wire
       load.
     - low
     - The word line is kit met1 (res_generic_m1) with the other cells'
       access gates, and PULSE carries its wire and the 15 other drivers'
       inputs, as in the write deck.
     - pulse and power-up benches.
   * - P1
     - The mirror cannot be switched on within the low phase, so a first
       write after idle would be short.
     - high
     - The mirror is never switched; its current flows in every cycle at
       80 uA.
     - row ``pulse_history`` with every code after 1 us of idle.
