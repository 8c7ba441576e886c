Design review of the Bucket-Pair plan
=====================================

The plan (Bucket-Pair architecture) was reviewed before design work, by reviewers who had no part in it and
read only the specification, the plan and its locked limits; they worked by reading, hand calculation and a
numpy Monte Carlo of the sorting algorithm, and simulated no circuit. A second review of the plan, by reading
the plan and the specification, added the cases C1 to C3. This table is the project's record of each finding:
the failing case, its severity, the fix, and the test or run that covers it. "Not yet covered" says why.

Where the design departs from the plan, the departure is in the last section.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - serious
     - The whole-circuit run measured two cells and could not finish a calibration; the LUT was never written
       on transistors, and with equal cells a wrong mask is invisible.
     - CAL_N and a count port; `top` preloads 12 counts of a known non-natural order, measures 2, sorts,
       writes the LUT, ramps; figure ``top.mask_err``.
     - `top` bench, rows ``measure_tt``, ``lut_tt`` (typical); rows ``measure``, ``lut`` run at every corner.
   * - R2
     - serious
     - The locked corners pair capacitance with supply so the ring runs at nearly one speed; the real
       extremes (best-case capacitors at 1.08 V, worst-case at 1.32 V, cold) fail row 4 with a fixed M.
     - M from a probe of the first cell, once a run; rows ``count_step_fast`` and ``cell_time_slow`` at the
       crossings.
     - `osc` bench at ff_hot, 1.08 V and at ss_cold, 1.32 V (rows ``count_step_fast``, ``cell_time_slow``).
   * - R3
     - serious
     - At -40 C the unit's overdrive falls and sigma_u rises; at W*L = 2.5 um^2 a fixed seed fails ``dnl_cal``.
     - Unit W*L >= 4 um^2.
     - `inl` bench, rows ``dnl_cal``, ``inl_cal`` over 5 seeds at each corner; it prints ``cell_sigma_pct``,
       and `model` prints the unit sigma from the simulated gm/I and the kit's mismatch.
   * - R4
     - serious
     - Row 5 at 85 C fails with 0.05 LSB of code-dependent systematic INL.
     - Code-dependent systematic INL <= 0.01 LSB; N = 850 through the probe.
     - `inl` prints ``inl_raw_lsb`` beside ``inl_cal_lsb``; `model` bench, row ``cal_gain`` at every corner.
   * - R5
     - serious
     - Ungated calibration flip-flops draw 2.6 to 3.7 mA, and the transistor deck leaves the logic out of
       ``idd_ma``.
     - Clock-gate all but the CODE -> LUT -> D path; `supply` adds the routed logic's power.
     - `supply` bench: the transistors' current and the logic's power from its own run of the flow to
       global routing, the free-running and gated parts printed apart as estimates; row ``supply``.
   * - R6
     - minor
     - CAL_START re-triggered; outputs undefined after an error; a stuck mux or aliasing ring gave a wrong
       order silently.
     - Synchronised, edge-taken CAL_START; every exit through IDLE; CAL_ERR for each error kind.
     - The `logic` bench around the model runs one case per error kind, a CAL_START inside a run and a
       reset inside a run, checking the outputs after each (row ``logic_bench``), and the reset case
       (rows ``logic_reset``, ``logic_reset_values``); ``tests/test_rtl.py`` runs the error cases too.
   * - R7
     - minor
     - Duplicate counts and equal pair sums with no tie rule: logic and reference could disagree.
     - Ties by the lower stage-1 rank (stage 1 by the lower cell index).
     - Tie cases in ``tests/cases/`` (``sort3s_ties_r7.txt``, ``sort3s_ties_n50.txt``), run by
       ``tests/test_sort3s.py`` and, in Icarus, ``tests/test_rtl.py``.
   * - R8
     - minor
     - "Expected" counts from 2*f_ref*window miss count_err <= 1 when the clock's duty cycle is not 50 %.
     - Expected count from the clock edges that the synchroniser flops see inside the OSC-timed window.
     - ``measure/counts.py`` (tests in ``tests/test_counts.py``), used by `top` for ``count_err``.
   * - R9
     - minor
     - The rising-launch, falling-capture path from the logic into the drivers was timed by nothing.
     - ``set_output_delay -clock_fall`` from the latch setup and buffer delay.
     - `flow` bench, rows ``flow_setup`` and ``flow_hold``; the SDC's numbers from ``flow/latch.sp`` at
       ss_hot, ff_hot and a fast, cold corner of its own (ff, 1.32 V, -40 C), where the hold needed is
       under 0.005 ns against the SDC's 0.01 ns.
   * - R10
     - minor
     - Measurement headroom at ss_cold pushed the measured cell's cascode out of saturation.
     - s <= 0.30 V at ss_cold, mux <= 50 mV, diode <= 0.58 V.
     - `osc` bench, project rows ``mux_drop``, ``diode_vsg``, ``cell_source`` at ss_cold and ``cascode_room``
       at every corner.
   * - R11
     - minor
     - The supply figure excluded the logic.
     - As R5.
     - As R5.
   * - R12
     - minor
     - The ring's extremes were run by no named bench; the settling wait had no bound.
     - As R2; the wait is a bp_cal parameter, 12 cycles (see the departures).
     - `osc` rows at the crossings, and project row ``ring_wait`` (the probe starts after the mux and ring
       have settled) at every corner.
   * - R13
     - minor
     - A wrong figure in the plan's text (1 draw in 4, not 1 in 8, fails DNL at sigma_u = 5 %).
     - Text corrected.
     - None needed.
   * - R14
     - minor
     - i = 2^20/c gives adjacent counts the same current.
     - K = 22.
     - ``tests/test_sort3s.py`` (distinct currents for every count up to 2047) and ``tests/test_rtl.py`` (the
       RTL's currents against the reference's).
   * - R15
     - minor
     - The x1.5 ring spread designed for is not what the corners produce.
     - As R2.
     - As R2.
   * - R16
     - minor
     - Row 5's ratio depends on the count window, and nothing fixed it.
     - N_TARGET = 850 for inl, model and logic benches; 50 only in `top`.
     - `inl` and `model` run at N_TARGET = 850 and `inl` prints ``n_target``; the `logic` bench's full case
       runs at 850.
   * - C1
     - serious
     - No bench sees the drawn array's ground and source-wire resistance: binary units 2 mV above the half
       cells' ground run 1.6 % low, 0.5 LSB of DNL that sorting can't correct, and `inl` passes.
     - Extract the array with resistance on VSS and the source wires, keeping 255 devices; `inl`, `settle`
       and `top` use that netlist; the model takes its cell currents from it.
     - The `unit_array` configuration extracts the drawn array with resistance, 255 unit devices kept: the
       `array` bench (row ``array_carry``) and ``settle_drawn``. `inl`, `settle` and `top` take the
       capacitance-only extraction, and so does the model's block simulation of the cell currents (listed as
       ``array_rc_in_core``).
   * - C2
     - serious
     - A partial calibration (CAL_N < 14) probed a new M, so fresh counts and retained ones spanned different
       numbers of periods: 1.5 % apart, ranked wrongly, no CAL_ERR.
     - M is stored with the counts (count port address 14); CAL_N < 14 reuses it with no probe, and with no M
       stored it ends in CAL_ERR. Retained counts hold only at the supply and temperature they were taken at.
     - ``benches/logic_cases.py`` (row ``cal_partial_m`` of the project's configuration) and
       ``tests/test_rtl.py``.
   * - C3
     - serious
     - Count-port writes on successive clocks outran the sequential divider, leaving stale currents behind
       correct counts; `top` spaced its writes 25 cycles apart and could not see it.
     - A stale flag on each stored count, set by a write or a measurement; a background divider clears them;
       stages 2 and 3 start only when none is stale. `top` writes on successive clocks.
     - ``benches/logic_cases.py`` (row ``cnt_b2b`` of the project's configuration), ``tests/test_rtl.py``,
       and `top` (row ``lut_tt``).

Review of the first whole-circuit build
---------------------------------------

The second review read the circuits, logic, benches and sign-off files of the first whole-circuit build,
and the plan was changed with it (L1 to L14, then F1 to F5 on the changed plan).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - L1
     - serious
     - ``s1_done`` stayed high after a sort, so a repeated run checked its counts against a stale median:
       equal runs ended CAL_DONE then CAL_ERR, and a count 23 % off passed after a clean run.
     - C_SORT1 waits for ``s1_done`` with ``sort_start`` low.
     - Logic case ``resort`` (row ``cal_resort``).
   * - L2
     - serious
     - Paths over the 4 ns period at the slow library: the median check, S_SUM, the divider's two steps.
     - A pipelined median check (2m <= 5c <= 3m, bounds registered), a pair-sum pipeline, a radix-4 divider
       with 3d registered, every add or compare over 13 bits split over two cycles.
     - `flow` bench, row ``flow_setup`` at the slow corner with the 5 % derate.
   * - L3
     - serious
     - The falling-edge window state is handed to rising-edge logic half a period later.
     - Register the window's end and count in the rising domain; only flip-flops cross between the edges.
     - Row ``flow_setup``; ``tests/test_rtl.py`` checks every window's count against ``measure/counts.py``.
   * - L4
     - serious
     - About 1,535 flip-flops clocked at 250 MHz would draw about 11 mA.
     - Two sg13g2_lgcp_1 from the kit's Verilog, one for the calibration registers and one for the LUT; 37
       flip-flops (synchronisers, CNT_RDATA, the D register) on the free clock.
     - Logic cases ``gate_off`` and ``idle_write`` (rows ``gate_off``, ``cnt_idle_write``); the `logic`
       bench checks that no gated clock moves in conversion; `supply` for the power.
   * - L5
     - moderate
     - M written through the count port on the start edge: the run used the old M.
     - The zero test and the run's periods take the written value in that cycle.
     - Logic case ``m_on_start`` (row ``cnt_m_on_start``).
   * - L6
     - serious
     - The placement put the binary units near the centre and the half cells outside, so a VSS bowl gave
       0.024 to 0.033 LSB of carry DNL.
     - Binary units on pairs at the radius where the drop equals the mean, deal order reversed each round,
       VSS fed from both sides.
     - ``tests/test_gen_unit_array.py`` (strap model); `array` bench on the drawn array extracted with
       resistance, row ``array_carry`` at every corner.
   * - L7
     - moderate
     - `settle` took its final value 20 ns after the edge, inside the bias tail.
     - Final value averaged over a clock period 150 ns after the edge, band checked up to it, residual at
       20 ns printed, D launched 0.3 ns after the rising edge.
     - `settle` at every corner; ``tests/test_settle.py`` with clock kicks inside and outside the band.
   * - L8
     - moderate
     - No bench ran the DAC at full rate, where VSWL carries the switches' gate charge.
     - A toggled case: 52 full-scale steps at the clock rate, then the last step timed.
     - `settle` at every corner (2.25 ns at ss_cold, schematic); VSWL was left as it is.
   * - L9
     - moderate
     - Tests repeated signoff's judgement, and several figures' code had no known-answer test.
     - Pytests of judged figures removed; ``[[rebuilt]]`` for the generated files; known-answer, factor of 2,
       both-order and garbled-input tests for every figure's code; `osc` figures computed in a tested post.
     - ``make test``; ``[[rebuilt]]`` in both configurations; the faults.
   * - L10
     - moderate
     - The reset case was judged by pytest only; headroom figures were judged by nothing.
     - The `logic` bench prints ``unknown_outputs``; project rows for the headroom figures.
     - Rows ``logic_reset``, ``mux_drop``, ``diode_vsg``, ``cell_source``, ``cascode_room``.
   * - L11
     - moderate
     - CI took 59 minutes and 449 CPU-minutes on 8 cores.
     - Maximum steps, saves, no repeated singles, the ramp right after CAL_DONE, a shorter wait, ``minutes``.
     - ``.ci/run`` under ``time``, figures in the README; the 240 CPU-minute aim is listed while missed.
   * - L12
     - minor
     - The cell time left out the logic's own cycles and the longer window of a weaker cell.
     - The cell time is timed on the logic's RTL in Icarus, with the measured ring period and a cell three
       sigma weaker than cell 0.
     - `osc` rows ``cell_time``, ``cell_time_slow``; ``tests/test_osc.py``.
   * - L13
     - minor
     - `inl` quantised every count at window phase 0.5.
     - Window phases drawn from the seed.
     - `inl`; ``tests/test_inl_bench.py``.
   * - L14
     - minor
     - The circuit and logic faults were not built.
     - ``fault_circuit`` (mux switches at minimum length, caught by ``mux_drop``), ``fault_circuit_model``
       (a binary cell's cascode gate on VBN, caught by ``cal_gain``) and ``fault_logic`` (stage 1 keys a
       count with its cell index not inverted, caught by ``tie_order``).
     - `signoff run` faults.
   * - F1
     - serious
     - 240 CPU-minutes cannot be met at the measured rates.
     - 240 stays the aim, listed while missed; the bound is 60 minutes on 8 cores.
     - ``.ci/run``; pending row ``ci_time``.
   * - F2
     - serious
     - The gate enable misses terms registered a cycle after their cause.
     - Enable also in the cycle after any term.
     - Rows ``cnt_idle_write`` (a lone idle write is divided within 14 cycles) and ``gate_off`` (the LUT's
       enable low two cycles after CAL_DONE), and the f2 case of the `logic` bench. With the cycle-after
       flops removed ``gate_off_err`` was 4.
   * - F3
     - serious
     - Only 8 mirror pairs lie at the mean radius, and a pair there still spans 0.18 mV of a trough.
     - Each cell's mean drop within 0.02 mV of the array's mean on a strap model, b4 on the 8 pairs.
     - ``tests/test_gen_unit_array.py``; row ``array_carry``.
   * - F4
     - moderate
     - DIS and MUXEN cannot meet a half-cycle output delay behind the gated tree.
     - Half-cycle output delay on D alone; DIS and MUXEN a whole cycle.
     - Row ``flow_setup`` (D has 0.90 ns of slack at slow). The D register sits on the free clock, but its
       latency after the stock tree is 0.49 ns against the plan's 0.4 ns (listed).
   * - F5
     - minor
     - A CPU-time choice was put under a 'tool:' row.
     - The array is extracted with resistance; a capacitance-only fallback is a project row.
     - `unit_array` configuration (pex with ``parasitics = "rc"``); pending row ``array_rc_in_core``.

Review of the signed-off design and of the lean logic
-----------------------------------------------------

A review of the signed-off design (up to efae98d) and of the plan's changes T1 to T5 added E1 to E6
and P1 to P6. D1 was found later, in the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - E1
     - moderate
     - CAL_DONE rose on the edge that raised the LUT write, so the first code after it used the old order.
     - CAL_DONE rises on the edge that writes the last LUT place, with ``run`` falling on it, so the gate
       is open until then.
     - Row ``done_order`` (0): the code taken on the edge after CAL_DONE against the LUT, and CAL_DONE
       within two edges of the last LUT write. With CAL_DONE one edge earlier it fails (``done_order_err``
       1, on a copy).
   * - E2
     - minor
     - The CAL_START synchroniser reset to 000, so a CAL_START held high through a reset started a run.
     - The synchroniser resets to 111.
     - Row ``start_held`` (0). With the reset value 000 it fails (``start_held_err`` 1, on a copy).
   * - E3
     - minor
     - This table called the flow, the model bench and the self-checking logic bench not built; a comment
       in ``flow/power.tcl`` described inputs it did not set.
     - Cells R6, R16, L14 and the departures rewritten to the benches and rows that cover them; the
       comment corrected.
     - This table; ``flow/power.tcl``.
   * - E4
     - minor
     - ``inl_result.txt`` wrote the binary cells from IOUTP alone inside a common-mode tail.
     - Binary cells from the natural sweep's differential output.
     - ``tests/test_inl_bench.py`` (a sweep with a common-mode tail at the binary codes).
   * - E5
     - serious
     - The logic was 1,901 flip-flops and 0.235 mm^2 for a sort that runs once a calibration.
     - One sequential datapath (T1): one divider, one ALU, latch files, the sort as a program.
     - The `flow` bench prints ``flip_flops``, ``latches``, ``clock_gates`` and ``cell_area_um2``; project
       rows ``logic_flip_flops`` and ``logic_area``.
   * - E6
     - serious
     - One CI run cost 459 CPU-minutes, about four hours on 2 cores.
     - The measured cuts of T4 (the plan's table), each measured before and after.
     - ``.ci/run`` under ``time``; the README's CPU table; pending row ``ci_time`` while the aim is missed.
   * - P1
     - serious
     - The storage that T1 lists is about 640 bits, so 800 flip-flops could not hold it.
     - Budget of 1,000 flip-flops and 100,000 um^2.
     - As E5.
   * - P2
     - serious
     - A sort of about 1,000 cycles would make `top` about 4.9 us.
     - Stage 1 ranks each count as it is stored, in the background; the program after the last current is
       65 cycles.
     - `top` starts its ramp where it did; ``tests/test_top_post.py`` runs the logic alone on top's
       sequence at the ring's slowest and fastest and needs CAL_DONE at least 8 cycles before the ramp.
   * - P3
     - serious
     - The CPU aim of 200 minutes was not credible.
     - Hard bound at 459 (this issue: 400) CPU-minutes and 60 minutes on 8 cores, aim 250, cuts counted
       once measured.
     - As E6.
   * - P4
     - serious
     - With T2, CAL_DONE could wait for a clock edge that the closed gate never gives.
     - ``run`` falls on the edge that raises CAL_DONE, so the gate is open up to it.
     - Rows ``done_order`` (CAL_DONE within two edges of the LUT write) and ``gate_off``.
   * - P5
     - serious
     - The wires between drawn blocks are in no netlist.
     - Left to the drawing of the rest of the core.
     - Not yet covered: the switch array, bias and ring are not drawn (pending rows ``switch_array``,
       ``bias_layout``, ``ring_osc_layout``).
   * - P6
     - minor
     - A sort on counts alone breaks the tie rule of R7.
     - Stage 1 compares {count, ~cell}.
     - Row ``tie_order`` (0); the planted ``fault_logic`` drops the inversion and is caught by it.
   * - D1
     - minor
     - The logic notes said any failed full run clears M, which a median failure does not. Settling was
       not called differential.
     - Both corrected.
     - The settle benches judge IOUTP - IOUTN. No case reads M after a median failure.

Measuring headroom at ss_hot
----------------------------

The second review found that while a half cell is counted at ss_hot its cascode keeps only cd - s = 0.17 V,
about its Vdsat, which misses R10's rule, and estimated that the part of the error that varies from cell to
cell stays within 0.25 to 0.45 of a count. The design keeps the headroom and holds the error by a row. The
`count_pair` bench counts half cells 0 and 1 at one M through the mux and ring, reads each cell's operating
current from its own loads at VDD - 0.1 V, and prints how far cell 1's count lies from the count that the
two operating currents and the ring's measured sensitivity give. Over 5 mismatch seeds at ss_hot it is at
most 0.071 count (``signoff sim signoff/bucket_pair.toml count_pair --corner ss_hot --samples 5``, on the
drawn array, 2026-12-23), against the project row ``count_pair`` of 0.1 count.

Departures from the plan
------------------------

- The count port has a sixteenth address: 14 reads and writes M (C2).
- The driver's storage is one latch, transparent while CLK is low and holding while CLK is high, where the
  plan says "latch that takes D on the falling CLK edge". The logic launches D on the rising edge and D is
  still by the falling edge (the flow's output delay, R9), so the latch opens onto still data and every
  driver switches on the falling edge, as planned; with CLK held low the `inl` sweep is static and needs
  no clock edge a code. It adds a hold path: D must stay still until the rising edge closes the latch, and
  the logic launches new D on that same edge, so the margin is the logic's clock-to-output and the kit
  buffer's delay less the clock skew between logic and drivers. The flow's constraints must hold it with
  a hold check on D against the rising edge, which the flow's SDC makes (row ``flow_hold``).
- The `inl` sweep is a transient with the clock held low, each code held 6 ns (each cell alone 30 ns), not a DC sweep: the kit's
  rppd model stops a DC sweep of the core from converging point to point (``doc/failures.rst``).
- `rtl/bp_cosim.sv` has two input ports (32 and 11 bits) and two output ports (32 and 29 bits), not one
  of each: ngspice's Icarus interface passes at most 32 bits a port. The deck's node lists still read as
  one input and one output vector, most significant bit first.
- The divider takes two quotient bits a cycle and starts past the quotient's leading zeros, 8 to 13
  cycles a current, not "about 23" (``doc/failures.rst``).
- The count file, the current file and the LUT are latch files, each entry behind a clock gate of its
  own, not flip-flops. The LUT holds each half cell's place in the order (three bits a cell) rather
  than the masks of entries 1 to 6; D is the same.
- A sort writes over seven current-file entries and leaves them to be divided again in the background
  rather than subtracting them back (see the logic notes).
- `top` writes M with its 12 counts, as a user restoring saved counts would (C2), so its run has no probe;
  the probe is exercised by the `osc` bench's emulation and by the logic's tests.
- The settling wait before a count is 12 cycles (48 ns), not 32: the `osc` bench shows the mux and ring
  settled to a quarter of a count step about 15 ns after the select at every corner (row ``ring_wait``).
- The drawn array's drain wires are not of equal length. Each cell's trunk is as wide as its weight, so
  every unit sees about the same drop along its drain wire (``layout/unit_array.py``).
- `inl`, `settle`, `top`, `osc` and `supply` run on the drawn array extracted with capacitance only. With
  its resistance a step of the core costs about seven times as much; the `unit_array` configuration
  judges the array with resistance (`array`, and `settle` with the single step alone).
