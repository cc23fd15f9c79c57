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
     - write_margin run time per sample, in the bench log. The model bench
       (``benches/model_write.sp`` through ``yamtac/model.py``) runs its 20
       bisections on the same deck, one ngspice run for the 14 fit points and
       one for the 6 held-out points, in 1.6 to 1.9 CPU minutes a corner
       (``signoff sim signoff/yamtac.toml model``, schematic).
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
     - the compare in ``rtl/screen_ctrl.sv``; the controller bench
       (``controller.failures``, row ``controller_bench``) plants one wrong
       half at each of the 16 bits, in both halves and both write directions,
       against the behavioural macro model; screen_defect runs the compare
       against the transistors of row 15. The logic fault
       ``tests/faults/screen_ctrl_x_half_only.patch`` (a compare of the X
       half alone) fails the controller bench.
   * - R10
     - After reset a row may hold don't-cares, so at the start code some
       halves do not move, and a half that never writes is reported one code
       late.
     - medium
     - The controller writes the opposite word once at the start code before
       the loop.
     - the controller bench, with a half stuck in each direction (reported
       at the start code with its flag), rows starting at (1,1) and (0,0)
       and rows that never fail; screen_model (16 rows from the model at tt,
       random starting content, one row that never writes and one that never
       fails).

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
     - the falling-edge launch in ``rtl/screen_ctrl.sv``, a register of its
       own for every macro pin, the rule in the datasheet, and the flow, which
       holds every pin to the 1.5 ns low phase at the slow and fast corners
       (rows ``controller_setup_slack`` and ``controller_hold_slack``). The
       screen bench gives the controller the routed latest delay of each corner
       (0.60 ns at typical, 1.27 ns at the slow corner) less its own pin
       buffer's.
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
     - ml8 bench (``ml8.search_time_ns``, with ``flag_errors`` printed) at all
       five corners in ``signoff/ml8.toml``, on the extracted ml8, and the search
       rows of ``signoff/yamtac.toml`` (search_time, search_flags) on the same
       extracted row at all five corners.

Review of the first cut
-----------------------

Findings D1 to D12 concern the first cut taken as a whole circuit, before the
corners were closed. P1 to P4 concern the plan as it was fixed after them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The screen cannot see a weak cell. The critical width was mostly the
       word line's own edge, the 4-sigma cell wrote at every code, and a
       report of no code scored one step, so a controller whose compare is
       stuck at pass still met screen_cosim.
     - high
     - A pass against a failure, either way, scores 16 steps. The cell is
       re-centred (pull-ups 0.84/0.15, access devices 0.42/0.15) so that the
       access device fights the pull-up and its threshold moves the critical
       width. A sensitivity run picked the falling node's access device as
       the weak device (4 sigma is 0.229 V). A second co-simulated case
       carries a resistive bitline contact on that device, sized at each of
       its corners for a critical width between codes 5 and 6.
     - screen bench at every corner (``screen_cosim``), the defect case at
       tt, ss_cold and ff_hot (``screen_defect``), ``make sensitivity``, the
       stretch rows ``weak_cell_code`` and ``weak_cell_steps`` (missed at
       sf_cold), and the scoring tests in ``tests/test_screen.py``.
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
     - Search energy was 22.6 pJ against 12 pJ. The search-line drivers spent over
       half of their 5.3 pJ on their own nodes, the matchlines swung fully, and
       pulse_gen's mirror flows in every cycle.
     - high
     - SEN from one tree, smaller drivers, compare devices at W 0.5, and SEN
       dropped once SAE_ML fires so that a missing matchline stops discharging.
       pulse_gen now runs two ramps of 40 uA from one 10 uA reference, with the bank sized for that current.
     - energy bench at tt with every group printed beside the total
       (``energy.search_energy_pj``): 17.55 pJ with today's pulse_gen, 9.51 pJ
       without its group. Not met until the mirror is cut; listed in
       ``signoff/pending``.
       pulse_gen's own energy in a cycle that does not pulse is held by row
       ``pulse_idle_energy`` at every corner.
   * - D4
     - The 1 Mohm beside the IREF source took 0.95 uA, so every code was
       centred on 9.05 uA.
     - medium
     - The datasheet asks for at least 10 Mohm and the benches use 10 Mohm
       and 2 pF.
     - pulse and power-up benches; a recorded pulse run at tt with 1 Gohm.
   * - D5
     - The write-margin bench judged a write from the cell's nodes, not
       from a read-back, and the bisection's edge came from a bench buffer.
     - medium
     - The bisection searches on the settled cell, then repeats its final
       bracket and reads the cell back at code 10 through column 15's sense
       amplifiers. A read-back that contradicts the bracket is counted. The
       word line ends through the real word-line driver.
     - write_margin at every corner with 30 samples (rows ``write_margin``,
       ``write_margin_readback`` and ``write_margin_resolution``); the screen
       and weak_code benches use the same bisection and fail on a
       contradicting read-back.
   * - D6
     - The controller restarts on a held start, and reports no valid bit,
       start-code failure, failing bit, limit code or summary.
     - medium
     - Start on a rising edge, results held until a clear, and the missing
       outputs. The flow reads the RTL through slang.
     - controller bench (held start, clear, valid bits, start-code flag,
       first failing bit and half, limit code and summary output), the
       reset test (row ``controller_reset``) and the flow, which reads the
       RTL through slang (rows ``controller_setup_slack``,
       ``controller_hold_slack`` and ``controller_route``).
   * - D7
     - match_hold was measured after a long first precharge, not for a match
       right after a miss at the minimum low time.
     - medium
     - The search bench adds a third search, a match after the miss at the
       1.5 ns minimum low time, and ``search.match_margin_mv`` is the worst of
       both matches.
     - search bench at every corner, row ``match_hold`` at ff_hot (804 mV).
   * - D8
     - No bench started from zero, so the wait after power-up was unknown.
     - medium
     - The datasheet gives a wait of 2 us after VDD is up.
     - power-up bench (rows ``powerup_width`` and ``powerup_vref``, every
       corner), which ramps VDD from zero with IREF applied.
   * - D9
     - Checks that cannot fail or are never judged: an empty function bench
       gave 0 errors, keeper_ratio printed 1e6 when the keeper never conducted,
       and the sequence errors, the code-15 width of read_disturb and the
       bisection's resolution were printed but judged by no row.
     - medium
     - A row on the function bench's check count, the search sequence (which
       also counts one strobe and one replica search-line pulse per search),
       the code-15 width applied in read_disturb and the bisection's
       resolution. The keeper ratio is taken only over plateaus where the
       keeper conducts and is not printed when there is none.
     - rows ``function_checks``, ``search_keeper``, ``search_sequence``,
       ``read_disturb_width`` and ``write_margin_resolution``.
   * - D10
     - The keeper fixture used a VCVS, the energy bench integrated 5.2 ns
       of a 5 ns cycle, the pulse bench's word line used ideal resistors and
       PULSE had no wire load.
     - low
     - The keeper's and the stack's matchlines come from two independent
       sources with the same steps. The energy bench integrates one clock
       period, rising edge to rising edge. The pulse bench's word line is
       kit met1 with the other cells' access gates, and PULSE carries its
       wire and the 15 other drivers' inputs.
     - search, energy, pulse and power-up benches.
   * - D11
     - CI took 52 to 58 minutes on eight cores, about 220 CPU minutes, with
       row-15 runs of 3.5 GB each.
     - high
     - All of CI within 150 CPU minutes and each ngspice run under 2.5 GB.
       The screen runs on the write path alone (``yamtac_write15``, 2.4 GB
       instead of 3.3), takes its code widths from the co-simulation and stops
       one cycle after the controller is done. The write bisection starts at
       each corner's bracket, and the search bench runs 17.55 ns instead of 22.
     - CI wall time and each bench's CPU time, printed by ``.ci/run``: 42
       minutes and 184 CPU minutes in the CI run of commit b7998af. Not met:
       the function and energy benches hold 3.5 and 4.2 GB, and the screen,
       function, write_margin and search benches are over their CPU budgets
       (listed in ``signoff/pending``).
   * - D12
     - Measurement code without tests: the screen bench's parsing, logic
       decision, bit order and shift sign, the bisection, and error paths of
       the pulse measurement.
     - low
     - Tests with canned logs and netlists in ``tests/cases/``.
     - ``tests/test_screen_bench.py``, ``tests/test_pulse.py``,
       ``tests/test_cell_bench.py``, and ``tests/test_write_bisection.py``,
       which runs the bisection of ``benches/write_margin.sp`` on an ideal
       write deck with known critical widths.
   * - P1
     - The mirror cannot be switched on within the low phase, so a first
       write after idle would be short.
     - high
     - The mirror is never switched; its current flows in every cycle at
       80 uA.
     - row ``pulse_history`` with every code after 1 us of idle.
   * - P2
     - A re-centred cell that fails at code 0 in every row lets a controller
       that ignores the weak cell still report the right code.
     - high
     - The defect case stands several codes above its row (its cell needs
       about 430 ps, the row's other cells about 110 ps); the controller
       bench around the model is to plant a weak half at every position.
     - ``screen_defect`` at tt, ss_cold and ff_hot, and the controller bench
       with a weak half at every position.
   * - P3
     - The 4.8 pJ left outside the search path and the mirror had no measure.
     - medium
     - The energy bench prints every group. The groups outside the search
       path and the mirror came to 0.52 pJ in the first cut; the rest was the
       mirror (8.0 pJ a cycle, not 5.4) and the sense amplifiers (1.8 pJ, not
       0.9). Control was the largest of them, mostly the SEN buffer, which now
       sits in the search lines' tree.
     - energy bench, ``energy.control_pj`` (0.31 pJ) and the other groups.
   * - P4
     - A write judged by a read-back costs three cycles a trial, about 20 to
       29 s a sample on the write deck.
     - high
     - The bisection searches on the settled cell and confirms only its
       final bracket by read-backs.
     - write_margin CPU time per sample, about 12.2 s in the CI run of commit
       b7998af (31.5 CPU minutes for 155 runs), just over the 12 s budget.
   * - E1
     - pulse_gen leaves its band inside the specification's range: code 10
       is 828 ps at ss, 0 C, 1.98 V and 598 ps at ff, 85 C, 1.62 V.
     - high
     - A trip that does not follow VDD; two rows hold the pulse at the other
       supply end of ss_cold and ff_hot.
     - Rows ``pulse_accuracy_ss_high_supply`` and
       ``pulse_accuracy_ff_low_supply``, not met yet (111% and 103.7% in
       ``make crossings``) and pending.
   * - E2
     - The model is optimistic past 4 sigma: at fs_hot a 5-sigma access
       device needed 767 ps on the transistors against the model's 422 ps.
     - high
     - The pole from a static write, and held-out points at 4.5 and 5 sigma
       on the failure direction at every corner.
     - Not built yet; pending as ``model_tail``. The model bench's held-out
       points reach 4 sigma on the failure direction.
   * - E3
     - CI costs 238.6 CPU minutes in its simulators, and two runs hold 3.5
       and 4.2 GB.
     - high
     - 150 CPU minutes with per-bench budgets and every run under 2.5 GB,
       from lighter netlists and shorter sequences.
     - ``.ci/run``'s wall and bench CPU times; pending as ``bench_cpu``,
       ``search_cpu``, ``function_memory`` and ``energy_memory``.
   * - E4
     - ml8's row was pending for a tool reason, although signoff rightly
       judges a row only on a bench whose listed cells are all drawn.
     - medium
     - Draw sl_driver, vref and ml_replica, and list every drawn leaf with
       its layout in ``signoff/ml8.toml``.
     - tcam_cell is listed with its layout; the other three are not drawn,
       so ``ml8:spec:ml8_search_time`` stays pending.
   * - E5
     - The search lines rise 1.84 ns after CLK at ss_cold with the control
       cells extracted, and the flags settle 0.12 ns after CLK falls.
     - medium
     - CLK to the search-line edge under 1.0 ns at ss_cold.
     - Not built yet; pending as ``access_time``.
   * - E6
     - The leaf schematics are grids joined by labels, six of them typed out
       by generators.
     - medium
     - Wired xschem drawings; scripts only for the replica's stacks and the
       capacitor bank.
     - Not done yet; pending as ``wired_schematics``.
   * - E7
     - pulse_gen takes 2.06 pJ in the energy bench's search cycle and 0.72 pJ
       in the pulse bench's idle cycle, and the difference is not traced.
     - low
     - Trace the energy bench's pulse_gen group to its source.
     - Not done yet; pending as ``energy_pulse_gen``.
   * - Q1
     - A trip set by IREF through a kit resistor follows the resistor, and a
       fixed ramp start against a VDD-following detector swings 20%.
     - high
     - The trip is a device drop at a current mirrored from IREF.
     - The two supply-end pulse rows of E1, pending, and the passives
       crossings of ``make crossings``.
   * - Q2
     - Bisecting the shift in the write deck finds the widest code's contour,
       not the model's pole.
     - high
     - The pole from a static write through the row's driver.
     - With E2, pending as ``model_tail``.
   * - Q3
     - The screen co-simulation's floor is about 64 CPU minutes over eight
       runs, above its budget.
     - medium
     - A fixed start code below 10, at least two codes above every case's
       implied code, with a recorded run from code 10.
     - Start code 7 in both screen benches; the runs from code 10 and the tt
       runs from code 7 are in the screen bench document. The cost stays
       pending under ``bench_cpu``, and a tie at code 0 at sf_cold under
       ``screen_cosim``.
   * - Q4
     - pulse_gen's rows were planned at its own output, and every pulse
       figure measures from 120 + 60k ps rather than the typical width.
     - medium
     - pulse_gen's rows at the far cell's word-line pin; band use as the
       worse of the two distances, with a tt table of typical widths.
     - pulse_gen's configuration and rows, pending; the typical-width table
       is pending as ``pulse_band_typical``.
   * - W1
     - Write benches simulated the schematic cell. The drawn cell wrote
       slower, ratio 2.0 at fs_hot.
     - high
     - Drawn cell in every bench, shorter pull-up drains, 0.75 um pull-ups.
     - write_margin at five corners and ss, 85 C, 1.62 V.
