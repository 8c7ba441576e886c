Bucket-Pair logic
=================

The logic measures the fourteen half cells through the ring oscillator, sorts them with the
three-stage current-source sort (3S-CS), and writes the switching order into the LUT that decodes
the three MSBs. It is synthesisable SystemVerilog in ``rtl/``, one block a file.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - instance
     - module
     - function
   * - ``u_cal``
     - ``bp_cal``
     - calibration sequence, count file, count port, CAL_START synchroniser
   * - ``u_meas``
     - ``bp_meas``
     - OSC synchronisers and window counters, the probe's M (``u_mdiv``, a 14-bit ``bp_div``)
   * - ``u_sort``
     - ``bp_sort3s``
     - cell currents (``u_div``, a 23-bit ``bp_div``) and the three sort stages
   * - ``u_lut``
     - ``bp_lut``
     - LUT and the CODE to D register

Everything launches on the rising CLK edge, except the falling-edge half of ``bp_meas``. RST_N clears
every flop at once and is released through a two-flop synchroniser.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - port
     - dir
     - bits
     - function
   * - CLK
     - in
     - 1
     - 250 MHz reference clock
   * - RST_N
     - in
     - 1
     - reset, active low, asynchronous assert and synchronous release
   * - CAL_START
     - in
     - 1
     - a rising edge, taken through a two-flop synchroniser, starts a calibration
   * - CAL_N
     - in
     - 4
     - cells measured in a run, 1 to 14
   * - N_TARGET
     - in
     - 11
     - window length in half reference periods, 850 in normal use
   * - CNT_ADDR, CNT_WDATA, CNT_WE
     - in
     - 4, 11, 1
     - count port write (see the count file)
   * - CODE
     - in
     - 8
     - DAC input code
   * - OSC
     - in
     - 1
     - ring oscillator output, asynchronous
   * - D
     - out
     - 19
     - cell data to the drivers: D[13:0] the half cells, D[14] the 1-LSB cell to D[18] the 16-LSB cell
   * - DIS
     - out
     - 14
     - half cell i steers to neither output while it is measured
   * - MUXEN
     - out
     - 14
     - connects half cell i to the ring
   * - OSCEN
     - out
     - 1
     - runs the ring
   * - CAL_DONE, CAL_ERR
     - out
     - 1, 1
     - result of the last run, cleared by the next accepted CAL_START
   * - CNT_RDATA
     - out
     - 11
     - addressed count file entry, registered

Count file
----------

The count file holds the fourteen counts and M. Reset clears every entry. A write (CNT_WE high at a
rising CLK edge) is taken in IDLE only, and a write during a run is dropped. CNT_RDATA shows the
entry that CNT_ADDR addressed at the edge before.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - CNT_ADDR
     - bits
     - entry
   * - 0 to 13
     - 11
     - count of half cell i, in half reference periods
   * - 14
     - 7
     - M, the periods of every window of a run (CNT_WDATA[6:0]), or 0 when none is stored
   * - 15
     - 11
     - reads 0, writes are ignored

Every count that is written or measured marks its current stale. A background divider computes
``i = floor(2^22 / c)`` for the lowest stale count, 12 cycles a current, and keeps the result only if
the count did not change meanwhile. Writes may therefore come on successive clocks.

Calibration sequence
--------------------

An accepted CAL_START clears CAL_DONE and CAL_ERR and takes CAL_N. A full run (CAL_N = 14) goes as
follows:

- The probe measures cell 0 over 8 periods (c0). M = floor(8 * N_TARGET / c0), clamped to 1 to 127,
  is stored at address 14 and used for every window of the run.
- Each cell is measured in turn. DIS and MUXEN are all low for one cycle, then DIS_i, MUXEN_i and
  OSCEN rise together. After WAIT = 12 cycles (48 ns) the window is armed.
- The window drops one OSC period, then counts CLK edges over M periods on both CLK edges, so the
  count is in half reference periods (2 ns). The count is stored and the next cell follows.
- After the last cell DIS, MUXEN and OSCEN fall and the sort starts. Once stage 1 has finished, the
  fourteen counts are checked against its median, one a cycle, while the sort goes on.
- When the sort ends and no check failed, the LUT is written and CAL_DONE rises on the same edge.

While a run lasts, D is held at 0, so every cell that is not being measured steers to IOUTN. Every
exit (done, error or reset) passes through IDLE with DIS, MUXEN and OSCEN low.

N_TARGET is read when the probe ends and must be held steady during a run.

Window
------

OSC is sampled by a synchroniser on each CLK edge, two flops and an edge detector each, and each
domain counts its own CLK edges. The rising domain is armed by bp_cal's ``arm`` flop at one rising
edge A_r, and the falling domain at the first falling edge after it, A_f. In each domain the OSC
rises after its arm edge are numbered T1, T2 and so on. T1 starts the dropped period, T2 starts the
count and T(M+2) ends it. The domain's count is the number of its own CLK edges e with
T2 < e <= T(M+2). A rise is acted on two edges after the edge that first samples it high, and the
latency is the same at both ends, so it cancels. ``measure/counts.py`` computes the same count from
the analog edge times.

Each domain saturates at 2047. ``tmo`` is set after 256 rising edges without an OSC rise in a
domain that has not finished. ``count``, ``ovf`` and ``done`` hold until ``arm`` falls.

Sort and LUT
------------

``bp_sort3s`` follows the reference in ``measure/sort3s.py``, with the same tie rules.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - stage
     - operation
     - ties
   * - 1
     - odd-even transposition of the counts in 14 cycles, which also gives the median (the 7th and
       8th counts), with rank j paired with rank 13 - j
     - equal counts: lower cell index first
   * - 2
     - pair sums of the currents, one a cycle, then seven transposition phases, with group m made
       of stage-2 ranks m and 6 - m and rank 3 left as the single pair S
     - equal sums: lower stage-1 rank first
   * - 3
     - group sums ranked G1 <= G2 <= G3 and placed in the order G1, G3, S, G2, the smaller pair of a
       group first when r = 7 * (sum placed) - k * (sum of all seven) > 0 before it
     - equal sums: the group holding the lower stage-1 rank first

Stages 2 and 3 wait until no current is stale. With fresh currents a sort takes 35 cycles from start
to done. Because every count from 1 to 2047 gives a distinct current, stage 1 can rank counts instead
of currents.

LUT entry k (k = 0 to 7) is the mask of the cells of the first k pairs, bit n for half cell n.
Entry 0 is always 0 and is not stored. Reset loads the natural order (0,1), (2,3) ... (12,13). D
takes ``{CODE[4:0], LUT[CODE[7:5]]}`` at each rising edge. The CODE to LUT to D path has its own
always blocks, and its only inputs from the calibration registers are the LUT write and ``run``.
These hold still outside calibration, so the calibration registers' clock can be gated there.

Errors
------

An error sets CAL_ERR, ends the run through IDLE and leaves the LUT as it was.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - condition
     - detected
   * - CAL_N = 0 or CAL_N > 14
     - at the start edge, before any window
   * - CAL_N < 14 with no M stored
     - at the start edge, before any window
   * - no OSC rise for 256 cycles
     - in the window (``tmo``)
   * - a count past 2047, or a count of 0
     - when the window ends
   * - a count c with ``|2c - (c7 + c8)| * 5 > c7 + c8``, c7 and c8 the 7th and 8th smallest
     - in the check after stage 1 (exactly ``|c - median| > median / 5``)

A full run that fails after its probe has stored a new M also clears M, so no later partial run can
mix windows over two values of M.

Partial calibration
-------------------

With CAL_N = 1 to 13 there is no probe. Cells 0 to CAL_N - 1 are measured over the stored M, and the
other counts stay as they were last written or measured. The sort and the LUT always take all
fourteen counts. The counts kept in the file must have been taken, or written, over the same M, so
a write of new counts must come with a write of their M.

A write of M on the edge that takes CAL_START is the M of that run. It is used both for the test
for a stored M and for the run's windows.

Kept counts are valid only at the supply and temperature at which they were taken. After either
has moved, a full calibration (CAL_N = 14) is needed.

Sequencing hazard
-----------------

``s1_done`` stays high after a sort and falls one edge after the next start, when the sort takes
it. bp_cal enters C_SORT1 on the edge that raises ``sort_start``. It therefore waits for
``s1_done && !sort_start``, or it would check the new counts against a median from a sort that has
just restarted.

Co-simulation wrapper
---------------------

``bp_cosim`` wraps ``bp_top`` for ngspice's d_cosim. Each port through ngspice's Icarus interface
has at most 32 bits, so the 43 input bits come in two ports and the 61 output bits leave in two. The
ports join most significant bit first, and the deck reads them as one vector each.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - vector
     - bits, most significant first
   * - vin[42:0]
     - CLK, RST_N, CAL_START, CAL_N[3:0], N_TARGET[10:0], CNT_ADDR[3:0], CNT_WDATA[10:0], CNT_WE,
       CODE[7:0], OSC
   * - vout[60:0]
     - D[18:0], DIS[13:0], MUXEN[13:0], OSCEN, CAL_DONE, CAL_ERR, CNT_RDATA[10:0]

Verification
------------

The cases run ``bp_top`` in Icarus (``benches/logic_cases_tb.sv``) with a ring model whose edges
never fall on a CLK edge. Every window a case measures is checked for its number of periods and for
a count within 2 of ``2 * M * period / 4 ns``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 50

   * - case
     - figure
     - row
     - sequence
   * - partial
     - ``logic_cases.partial_m_err``
     - cal_partial_m
     - partial runs reuse the stored M, and a full run that dies after its probe clears M
   * - b2b
     - ``logic_cases.b2b_order_err``
     - cnt_b2b
     - count-port writes one a clock, then a partial run, with the LUT compared with the reference
   * - resort
     - ``logic_cases.resort_err``
     - cal_resort
     - the same passing run twice (M = 4, cells 6 and 7 at 700, the others at 850), and counts with
       cell 1 23 % above the median, which must fail from reset and after a clean run
   * - m_on_start
     - ``logic_cases.m_on_start_err``
     - cnt_m_on_start
     - M written on the start edge: 11 over a stored 10, 4 over none, 0 over a stored 4, and a
       full run, whose probe overrides the write
   * - reset
     - ``logic.unknown_outputs``, ``logic.reset_value_err``
     - logic_reset, logic_reset_values
     - every output bit that is ever X or Z from power-up, through reset and 25 cycles after it,
       then the reset values of outputs, count file and LUT
   * - errors
     - none
     - none
     - each error kind, a CAL_START and a port write inside a run (``tests/test_rtl.py``)
   * - windows
     - none
     - none
     - each window's count against ``measure/counts.py`` from the same edges (``tests/test_rtl.py``)

``tests/faults/fault_logic.patch`` plants the stale ``s1_done`` back into bp_cal, and row cal_resort
must catch it. On the RTL of commit 0f33dc9, which had neither the wait on ``sort_start`` nor the
start-edge M, ``python3 benches/logic_cases.py`` gave resort_err = 3 and m_on_start_err = 4.

Results of ``signoff sim signoff/bucket_pair.toml logic_cases --corner tt`` and
``signoff sim signoff/bucket_pair.toml logic --corner tt`` on this RTL:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - limit
   * - partial_m_err
     - 0
     - 0
   * - b2b_order_err
     - 0
     - 0
   * - resort_err
     - 0
     - 0
   * - m_on_start_err
     - 0
     - 0
   * - unknown_outputs
     - 0
     - 0
   * - reset_value_err
     - 0
     - 0
