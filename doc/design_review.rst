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
     - `inl` bench, rows ``dnl_cal``, ``inl_cal`` over 5 seeds at each corner; it prints ``cell_sigma_pct``.
   * - R4
     - serious
     - Row 5 at 85 C fails with 0.05 LSB of code-dependent systematic INL.
     - Code-dependent systematic INL <= 0.01 LSB; N = 850 through the probe.
     - `inl` prints ``inl_raw_lsb`` beside ``inl_cal_lsb``; row ``cal_gain`` needs the model: not yet covered
       (the model is not built; listed in the pending list).
   * - R5
     - serious
     - Ungated calibration flip-flops draw 2.6 to 3.7 mA, and the transistor deck leaves the logic out of
       ``idd_ma``.
     - Clock-gate all but the CODE -> LUT -> D path; `supply` adds the routed logic's power.
     - `supply` bench prints the transistors' share; the logic's share needs the flow: not yet covered (the
       flow is not built; listed). The CODE -> LUT -> D path is kept apart in ``rtl/bp_lut.sv``.
   * - R6
     - minor
     - CAL_START re-triggered; outputs undefined after an error; a stuck mux or aliasing ring gave a wrong
       order silently.
     - Synchronised, edge-taken CAL_START; every exit through IDLE; CAL_ERR for each error kind.
     - ``tests/test_rtl.py`` runs error cases in Icarus; the `logic` bench (one case per error kind) is not
       built yet (listed).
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
     - Row ``flow_setup``: not yet covered (the flow is not built; listed).
   * - R10
     - minor
     - Measurement headroom at ss_cold pushed the measured cell's cascode out of saturation.
     - s <= 0.30 V at ss_cold, mux <= 50 mV, diode <= 0.58 V.
     - `osc` prints the measured cell's ``cd_s_v`` (and ``diode_vsg_v``, ``mux_drop_v``) at every corner it runs.
   * - R11
     - minor
     - The supply figure excluded the logic.
     - As R5.
     - As R5.
   * - R12
     - minor
     - The ring's extremes were run by no named bench; the settling wait had no bound.
     - As R2; the wait is a bp_cal parameter, 32 cycles.
     - `osc` rows at the crossings; the wait is ``WAIT`` in ``rtl/bp_cal.sv``.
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
     - `inl` prints ``n_target``; the model bench is not built yet (listed).
   * - C1
     - serious
     - No bench sees the drawn array's ground and source-wire resistance: binary units 2 mV above the half
       cells' ground run 1.6 % low, 0.5 LSB of DNL that sorting can't correct, and `inl` passes.
     - Extract the array with resistance on VSS and the source wires, keeping 255 devices; `inl`, `settle`
       and `top` use that netlist; the model takes its cell currents from it.
     - Not yet covered: the array is not drawn yet (listed as ``unit_array_layout`` in the pending list, with
       this rule).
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
  a hold check on D against the rising edge (the flow is not built yet; it stands in the pending list).
- The `inl` sweep is a transient with the clock held low, each code held 10 ns (each cell alone 60 ns), not a DC sweep: the kit's
  rppd model stops a DC sweep of the core from converging point to point (``doc/failures.rst``).
- `rtl/bp_cosim.sv` has two input ports (32 and 11 bits) and two output ports (32 and 29 bits), not one
  of each: ngspice's Icarus interface passes at most 32 bits a port. The deck's node lists still read as
  one input and one output vector, most significant bit first.
- The divider takes two quotient bits a cycle, 12 cycles a current, not "about 23" (``doc/failures.rst``).
- `top` writes M with its 12 counts, as a user restoring saved counts would (C2), so its run has no probe;
  the probe is exercised by the `osc` bench's emulation and by the logic's tests.
