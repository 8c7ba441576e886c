Bucket-Pair logic
=================

The logic measures the fourteen half cells through the ring oscillator, sorts them with the
three-stage current-source sort (3S-CS), and writes the switching order into the LUT that decodes
the three MSBs. It is synthesisable SystemVerilog in ``rtl/``, one block a file. The sort runs once a
calibration, after fourteen windows of about 1.9 us, so it has no parallel hardware: one divider, one
adder and the files, under a sequencer.

============ ============= ==================================================================
instance     module        function
============ ============= ==================================================================
``u_cal``    ``bp_cal``    calibration sequence, count file (``u_counts``), count port, CAL_START synchroniser
``u_meas``   ``bp_meas``   OSC synchronisers and window counters
``u_sort``   ``bp_sort3s`` current file (``u_cur``), divider (``u_div``), stage 1, the sort program
``u_lut``    ``bp_lut``    LUT (``u_places``) and the CODE to D register
``u_cg_cal`` sg13g2_lgcp_1 clock gate of the calibration registers
``u_cg_lut`` sg13g2_lgcp_1 clock gate of the LUT
============ ============= ==================================================================

Everything launches on the rising CLK edge, except the falling-edge half of ``bp_meas``. RST_N clears
every flop and latch at once and is released through a two-flop synchroniser.

The count file, the current file and the LUT are ``bp_file`` blocks: fourteen entries of latches
(sg13g2_dlhrq_1), each entry written through a clock gate of its own, with the write data registered
on the edge that ends the write cycle. A latch is about half a flip-flop's area, and the gate per
entry replaces a multiplexer per bit. A write is seen from the next cycle on, as with flip-flops.

Clocks and gating
-----------------

Almost all of the logic's registers are idle in conversion. We therefore run only these on the free
clock:

- the reset synchroniser and the CAL_START synchroniser and edge detector,
- CNT_RDATA, through a clock gate held open (see the timing),
- the D register, which launches into the drivers' latches half a period before they close, so its
  clock must not carry the gated tree's latency,
- the two flops that hold the gate enables for one more cycle.

Everything else is clocked through ``u_cg_cal``. Its enable is high while any of these holds, and in the
cycle after:

- a run (``run``),
- a count-port write (CNT_WE),
- a CAL_START edge,
- a count stored at the last edge (``new_v``),
- a stale current, an unranked count, or a division for either under way (``stale_any``).

The cycle after is needed because some flags are registered one cycle after their cause. The LUT has its
own gate, ``u_cg_lut``, open for the cycles of ``lut_we`` and the one after. Two cycles after CAL_DONE or
CAL_ERR both enables are low, and in conversion only the free-running flops and the CODE to D path are
clocked. The entries of the files have their own gates behind these two.

A sort writes sums over some entries of the current file and leaves them dirty. Dividing them again
does not hold the clock open: it goes on whenever the clock runs for something else, in the next run at
the latest, and the next sort waits for it. A count stored meanwhile takes the divider from a dirty
entry at once.

The gates and latches are instantiated from the kit's Verilog, so Icarus and the flow see the same
cells. Every Icarus build of ``bp_top`` takes ``sg13g2_udp.v`` and ``sg13g2_stdcell.v`` from the PDK as
library files (``iverilog -l``), through ``measure.rtl_sort.logic_sources()``. Icarus warns once for
every specify block of the kit's Verilog, which it ignores.

Ports
-----

=========================== ==== ========== ==============================================================
port                        dir  bits       function
=========================== ==== ========== ==============================================================
CLK                         in   1          250 MHz reference clock
RST_N                       in   1          reset, active low, asynchronous assert and synchronous release
CAL_START                   in   1          a rising edge, taken through a two-flop synchroniser, starts a calibration
CAL_N                       in   4          cells measured in a run, 1 to 14
N_TARGET                    in   11         window length in half reference periods, 850 in normal use
CNT_ADDR, CNT_WDATA, CNT_WE in   4, 11, 1   count port write (see the count file)
CODE                        in   8          DAC input code
OSC                         in   1          ring oscillator output, asynchronous
D                           out  19         cell data to the drivers, D[13:0] the half cells, D[14] the 1-LSB cell to D[18] the 16-LSB cell
DIS                         out  14         half cell i steers to neither output while it is measured
MUXEN                       out  14         connects half cell i to the ring
OSCEN                       out  1          runs the ring
CAL_DONE, CAL_ERR           out  1, 1       result of the last run, cleared by the next accepted CAL_START
CNT_RDATA                   out  11         addressed count file entry, registered
=========================== ==== ========== ==============================================================

Count file
----------

The count file holds the fourteen counts and M. Reset clears every entry. A write (CNT_WE high at a
rising CLK edge) is taken in IDLE only, so a write during a run, or in the cycle after a CAL_START edge,
is dropped. CNT_RDATA shows the
entry that CNT_ADDR addressed at the edge before.

========= ===== ===================================================================================
CNT_ADDR  bits  entry
========= ===== ===================================================================================
0 to 13   11    count of half cell i, in half reference periods
14        7     M, the periods of every window of a run (CNT_WDATA[6:0]), or 0 when none is stored
15        11    reads 0, writes are ignored
========= ===== ===================================================================================

Every count that is written or measured marks its current stale and its rank out of date. In the
background the divider computes ``i = floor(2^22 / c)`` for the lowest stale count, and stage 1 ranks the
lowest unranked count (see the sort); each keeps its result only if the count did not change meanwhile.
The divider starts past the quotient's leading zero bits, so a current takes 1 + (24 - L) / 2 cycles for
a count of L bits, rounded up: 8 cycles at 850, 10 at 50, 13 at 1. A count written at one edge goes into
the divider at once when nothing waits, and its current is in the file 9 to 14 cycles after the write
(``idle_write_cycles`` of the ``idle_write`` case for counts 850, 1, 2047 and 52). Fourteen counts written
on successive clocks are divided and ranked within 175 to 253 cycles (``div_cycles`` of
``benches/sort3s_run.sv`` for the three count sets of ``tests/test_rtl.py``'s cycle test).

Calibration sequence
--------------------

An accepted CAL_START clears CAL_DONE and CAL_ERR and takes CAL_N and the run's M. The start is judged
one cycle later, from registers. A full run (CAL_N = 14) goes as follows:

- The probe measures cell 0 over 8 periods (c0). M = floor(8 * N_TARGET / c0), clamped to 1 to 127,
  is stored at address 14 and used for every window of the run.
- Each cell is measured in turn. DIS and MUXEN are all low for one cycle, then DIS_i, MUXEN_i and
  OSCEN rise together. After WAIT = 12 cycles (48 ns) the window is armed.
- The window drops one OSC period, then counts CLK edges over M periods on both CLK edges, so the
  count is in half reference periods (2 ns). The count is stored and the next cell follows.
- After the last cell DIS, MUXEN and OSCEN fall. The sort starts once every current is divided and every
  count ranked, and checks the counts against the median on the way.
- When no check failed, the sort writes the LUT. CAL_DONE rises on the edge that writes the last LUT
  place, so the first code taken after CAL_DONE converts through the new order. The gate stays open
  through it because ``run`` falls on the same edge.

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

The falling domain's state, count and OSC events are taken into rising-edge flops at the next rising
edge, and the overflow and zero flags and ``done`` are registered once more before bp_cal sees them. The
sum of the two counts needs no register of its own, because both are still once ``done`` is set. The
hand-over adds two cycles to each window's end and does not change the edges counted. The other way,
the falling domain takes ``arm`` and ``periods - 1`` into its own flops. ``periods`` is still for the
whole run, so its decrement is the only logic in that half period.

Each domain saturates at 2047. ``tmo`` is set after 256 rising edges without an OSC rise in a
domain that has not finished. ``count``, ``ovf`` and ``done`` hold until ``arm`` falls.

Sort and LUT
------------

``bp_sort3s`` follows the reference in ``measure/sort3s.py``, with the same tie rules. One ALU does every
add, subtract and compare of the sort: 28 bits in two halves, the low half and its carry in one cycle
and the high half in the next. The low halves of the file operands are read into registers in the cycle
before the low half is added, and the high halves while it is added. A compare is a subtraction whose
sign and zero are registered. The ALU takes one op a cycle.

===== ============================================================================= ========================================
stage operation                                                                     ties
===== ============================================================================= ========================================
1     in the background, each stored count moved into ``perm`` before the first     equal counts, lower cell index first
      ranked cell whose key it exceeds, one position a cycle; key {count, ~cell}
2     pair j holds the cells at positions j and 13 - j; its sum is written over     equal sums, lower stage-1 rank first
      the larger current, and all 21 compares of the seven sums give each pair's
      rank; group m holds the pairs of ranks m and 6 - m, rank 3 is the single S
3     group sums written over the smaller pair's sum and ranked G1 <= G2 <= G3;     equal sums, the group holding the lower
      order G1, G3, S, G2, the smaller pair of a group first when r = 7 * (sum      stage-1 rank first
      placed) - k * (sum of all seven) > 0 before it, tested as 8g > 2T + g
===== ============================================================================= ========================================

Stage 1 passes over the cell's own entry and over cells not yet ranked themselves, so the ranked cells
stay in order whatever is written meanwhile, and ``perm`` is in order once no count is unranked.
Because every count from 1 to 2047 gives a distinct current, stage 1 can rank counts instead of
currents.

The sort program is a table of ops on the program counter: the seven pair sums, the 21 compares of
stage 2, the check, the group sums and their three compares, the total, the
two signs of r, and the seven LUT places. An op passes five stages:

===== ==========================================================================
stage work
===== ==========================================================================
I     decoded from the program counter, registered
Q     its cells looked up through ``perm`` (and the stage-2 ranks), one-hot
R     low halves of its file operands read; a LUT place written
L     low half and carry added from the registers or the accumulator; high halves read
H     high half added; a sum written, a compare's sign and zero registered
===== ==========================================================================

So an op can read the sum of an op issued four cycles before it, take the accumulator of an op issued
two cycles before it, and act on a verdict five cycles after the compare was issued. The table places
each op no earlier. With fresh currents a sort takes 68 cycles from start to done, whatever the counts
(``sort_cycles`` of ``benches/sort3s_run.sv``).

The median check reads only four counts: with ``perm`` in order, every count lies between the largest
and the smallest, so ``|c - median| <= median / 5`` for all fourteen is ``5 cmax <= 3 med2`` and
``5 cmin >= 2 med2``, with med2 the sum of the 7th and 8th counts. A zero count fails as well.

The LUT holds each half cell's place in the switching order, three bits a cell, and half cell n is on
when its place is below CODE[7:5]. The sort writes the two cells of one place a cycle. The latches reset
to 0, so a flag keeps the natural order (0,1), (2,3) ... (12,13) until the first sort writes its
places. D takes ``{CODE[4:0], cells on}`` at each rising edge, and 0 during a run.

Timing
------

Every path must fit one 4 ns period at the kit's slow library (1.08 V, 125 C) with a 5 % derate and
room for wires. The flow's setup slack (row ``flow_setup``) judges it. The paths that were longer, and
how they were cut:

- Each ALU half adds at most 15 bits, from registers, and the file operands are read in the cycle before,
  by one-hot selects, so neither the read nor the add shares a cycle with the other.
- A compare's zero is the equality of its operands, registered by halves, not a detection on the sum.
- The program's decode is registered before the rank and position lookups.
- Stage 1 moves its cell in one step at the end of the scan instead of taking it out as it picks it, and
  the cell's position in ``perm`` is registered during the scan.
- CNT_RDATA's register is clocked through a clock gate held open. The gated count file needs a hold
  delay on CNT_ADDR, and the gate's delay moves the read register's edge later by about as much.
- A read through a latch file borrows the time its data takes to reach the open latch. The sort
  program reads no entry of the current or count file in the cycle after it is written, stage 1 drops
  every compare of a count stored at the edge before, and the divider takes such a count from the
  count file's data register, so the SDC gives paths from both files into ``bp_sort3s`` two cycles.
  Both logic benches and ``benches/sort3s_run.sv`` include ``benches/file_reads.svh``, which fails a run
  on any such read by the program.
- ``bp_div`` forms t - d, t - 2d and t - 3d at once and keeps the largest that does not borrow. Its first
  cycle registers 3d and takes a reciprocal's start from the registered divisor, so the divisor's
  multiplexer ends at a register.
- The falling-edge window state reaches the rising domain through registers (see the window).
- A port write of M on the start edge goes into the run's registers first, and the zero test is made
  from them a cycle later, so no port input reaches the run's enables within a cycle.

Errors
------

An error sets CAL_ERR, ends the run through IDLE and leaves the LUT as it was.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - condition
     - detected
   * - CAL_N = 0 or CAL_N > 14
     - one cycle after the start edge, before any window
   * - CAL_N < 14 with no M stored
     - one cycle after the start edge, before any window
   * - no OSC rise for 256 cycles
     - in the window (``tmo``)
   * - a count past 2047, or a count of 0
     - when the window ends
   * - a count c with 5c < 2 * (c7 + c8) or 5c > 3 * (c7 + c8), c7 and c8 the 7th and 8th smallest
     - by the sort, before it writes the LUT (exactly ``|c - median| > median / 5``)

A full run that fails in a window after its probe has stored a new M also clears M, so no later
partial run can mix windows over two values of M. A full run that fails the sort's median check keeps
its new M, because all fourteen counts were taken over it.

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

Co-simulation wrapper
---------------------

``bp_cosim`` wraps ``bp_top`` for ngspice's d_cosim. Each port through ngspice's Icarus interface
has at most 32 bits, so the 43 input bits come in two ports and the 61 output bits leave in two. The
ports join most significant bit first, and the deck reads them as one vector each.

=========== ================================================================================================
vector      bits, most significant first
=========== ================================================================================================
vin[42:0]   CLK, RST_N, CAL_START, CAL_N[3:0], N_TARGET[10:0], CNT_ADDR[3:0], CNT_WDATA[10:0], CNT_WE,
            CODE[7:0], OSC
vout[60:0]  D[18:0], DIS[13:0], MUXEN[13:0], OSCEN, CAL_DONE, CAL_ERR, CNT_RDATA[10:0]
=========== ================================================================================================

Verification
------------

Two command benches judge the logic in Icarus, each row at one corner because no analog corner bears
on it. Both testbenches take the ports, the count-port tasks, the run start and the window monitor's
frame from ``benches/bp_ports.svh``, which also includes ``benches/file_reads.svh``: any read of a
current-file entry in the cycle after it is written fails the run. Where a case writes M with
CAL_START, the start task also checks that the write lands on the edge that takes the start (case l5).

The `logic` bench (``benches/logic.py``, ``benches/logic_tb.sv``) runs ``bp_top`` around the
real-number model ``model/bp_dac_model.sv``, with the parameters of ``tests/cases/logic_model.txt``
(half cells of 250 uA with a unit sigma of 2.5 %, a 40 MHz ring). A case that needs a broken cell gets
its own copy of the file with one cell's current changed. In every window the bench checks the
periods, the count against the ring's (within 2), DIS, MUXEN and OSCEN, and the model's outputs with the
measured cell on neither side. In conversion it checks D against the LUT, that every cell is on one
side, and that no gated clock moves. Where a case prints its counts and LUT, the order is compared with
the reference on the counts read back. The bench prints ``failures`` (row ``logic_bench``), and its
reset case prints ``unknown_outputs`` (row ``logic_reset``) and ``reset_value_err`` (row
``logic_reset_values``).

============== ==============================================================================================
case           sequence
============== ==============================================================================================
full           CAL_N = 14, N_TARGET = 850: the probe, M, the counts read back against each window, the order
no_edge        cell 5 with no ring edge: CAL_ERR in its window, LUT kept, M cleared
overflow       cell 9 at 0.4 of the current, counted past 2047: CAL_ERR when its window ends
outlier        cell 4 at 1.3 of the current: every window, then CAL_ERR in the median check, LUT kept
cal_n          CAL_N = 0 and 15 refused before any window, then a full run
no_m           a partial run with no M stored refused, then a full and a partial run
start_in_run   CAL_START pulsed in a run: ignored, one run, CAL_DONE
reset_in_run   RST_N after seven windows: every output low at once, the file and LUT cleared, a full run after
l1             a partial run repeated, then the other counts 15 % up and 13 % down, each judged on its own median
l5             M + 1 written on a partial run's start edge and used by its windows, then M = 0 refused
c2             a partial run over the M that the full run stored, the other counts kept
c3             fourteen port writes on successive clocks, then one rewritten inside its own division
f2             a lone idle write divided within 14 cycles with the gate closed, gates closed two cycles after
               CAL_DONE
reset          every output bit that is ever X or Z from power-up, through reset and 25 cycles after it, then
               the reset values of outputs, count file and LUT
============== ==============================================================================================

The `logic_cases` bench (``benches/logic_cases.py``, ``benches/logic_cases_tb.sv``) runs the sequences
that once failed against a ring model in the testbench whose edges never fall on a CLK edge, each
judged by its own row.

============== =================================== ================= ====================================================
case           figure                              row               sequence
============== =================================== ================= ====================================================
partial        ``logic_cases.partial_m_err``       cal_partial_m     partial runs reuse the stored M, and a full run that
                                                                     dies after its probe clears M
b2b            ``logic_cases.b2b_order_err``       cnt_b2b           count-port writes one a clock, then a partial run,
                                                                     with the LUT compared with the reference
resort         ``logic_cases.resort_err``          cal_resort        the same passing run twice, counts 30 % above the
                                                                     last run's, and counts with cell 1 23 % above the
                                                                     median, which must fail from reset and after a
                                                                     clean run
m_on_start     ``logic_cases.m_on_start_err``      cnt_m_on_start    M written on the start edge: 11 over a stored 10,
                                                                     4 over none, 0 over a stored 4, and a full run
idle_write     ``logic_cases.idle_write_err``      cnt_idle_write    four lone idle writes (counts 1 to 2047), each
                                                                     divided within 14 cycles, the gate closed after it
gate_off       ``logic_cases.gate_off_err``        gate_off          both enables low two cycles after CAL_DONE and
                                                                     CAL_ERR, and no gated edge in conversion
done_order     ``logic_cases.done_order_err``      done_order        counts in falling order and a partial run: CAL_DONE
                                                                     within two edges of the last LUT write and not
                                                                     before it, the code taken on the next edge against
                                                                     the LUT read back, the LUT against the reference
start_held     ``logic_cases.start_held_err``      start_held        CAL_START held high through a reset: no run for 400
                                                                     cycles, then a run on its next edge
ties           ``logic_cases.tie_order_err``       tie_order         equal counts in cells of both orders, written in
                                                                     two orders and then mirrored, each LUT against the
                                                                     reference
errors         none                                none              each error kind, the median's bounds at 20 % and
                                                                     22 %, a CAL_START and a port write inside a run
                                                                     (``tests/test_rtl.py``)
windows        none                                none              each window's count against ``measure/counts.py``
                                                                     from the same edges (``tests/test_rtl.py``)
============== =================================== ================= ====================================================

``tests/faults/fault_logic.patch`` keys stage 1's counts with the cell index as it is, not inverted, so
of two equal counts the higher cell is ranked first. Row tie_order catches it (``tie_order_err`` = 12
with the patch applied, ``python3 benches/logic_cases.py`` on a copy); row done_order sees it too.

Results of ``signoff sim signoff/bucket_pair.toml logic_cases`` and
``signoff sim signoff/bucket_pair.toml logic`` on f22e962, whose RTL is that of 148711d:

==================== ======= =======
figure               value   limit
==================== ======= =======
partial_m_err        0       0
b2b_order_err        0       0
resort_err           0       0
m_on_start_err       0       0
idle_write_err       0       0
gate_off_err         0       0
done_order_err       0       0
start_held_err       0       0
tie_order_err        0       0
failures             0       0
unknown_outputs      0       0
reset_value_err      0       0
==================== ======= =======

The flow bench (``python3 benches/flow.py``) on 148711d:

==================== ========== ============
figure               value      limit
==================== ========== ============
flip_flops           685        1,000
latches              546
clock_gates          48
cell_area_um2        110,107    100,000 (missed, pending row ``logic_area``)
route_violations     0          0
setup_slack_ns       0          >= 0 (latches borrowing; worst flip-flop endpoint +0.04)
hold_slack_ns        +0.014     >= 0
d_clock_latency_ns   0.49       about 0.4 (pending row ``d_latency``)
==================== ========== ============

In the CI of 0ec21f0, placed at 35 % utilisation in place of 45 % (``flow/config.mk``), the same synthesis
gave 0 route violations, setup slack 0 at slow (a LUT latch borrowing), hold slack +0.026 ns at fast and a
D clock latency of 0.49 ns, in 65.3 CPU-minutes.
