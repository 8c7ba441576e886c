Design failures
===============

Each failure met while designing Bucket-Pair, with its cause and its fix. Figures are from hand runs of
the named bench at the named corner, schematic, unless a sign-off run is named.

No cascode headroom at ss_cold
------------------------------
*Seen:* in the first cut, with the output at VDD - 0.2 V at ss, -40 C, 1.08 V, cd - s was 0.228 V against
the 0.239 V that the cascode needs (its Vdsat + 0.1 V), and s sat only 48 mV above the unit's Vdsat.

*Cause:* a switch of 3 um a unit needed 0.63 V of Vgs, which left cd at 0.451 V.

*Fix:* switch 6 um a unit (cd 0.497 V), cascode 3 um a unit (Vdsat 0.124 V), and the bias block's replica
cascode and VBC-stack device scaled to match (``ip/cell_sw.spice``, ``ip/bias.spice``).

Driver output stage far too small
---------------------------------
*Seen:* after the switch was widened, the full-scale step took 2.24 ns to settle at tt (1.32 ns before),
and the falling switch gate took about 3 ns at ss, -40 C.

*Cause:* the output stage was sized for 0.9 fF of switch gate a unit, far below the switch's real gate
charge; a gate still sliding down pushes its Cgs current through the on switch into the output.

*Fix:* output stage PMOS 0.4 um + n x 0.4 um, NMOS 0.2 um + n x 0.5 um (``ip/sw_driver.spice``).

VSWL too high at ss_cold
------------------------
*Seen:* at ss, -40 C the full-scale step settled in 2.21 ns with a 0.46 mV tail just inside the band.

*Cause:* with VSWL at 0.40 V the output stage's pull-down NMOS had about 0.1 V of overdrive, and almost
none while VSWL bumped up by 0.15 V after each step.

*Fix:* the VSWL diode's gate sits one rppd drop (1.6 kOhm, about 0.1 V) above its drain, which gives
VSWL 0.14 to 0.29 V over the corners; ss, -40 C settling is 1.87 ns (``ip/bias.spice``).

A flip-flop driver cannot be swept statically
---------------------------------------------
*Seen:* the static code sweep of the ``inl`` bench (256 codes twice, plus the 19 cells alone, at every
corner and seed) needed one clock period a code with a master-slave flip-flop in every driver: at the
speed of the first ``top`` runs (about 1 s of CPU a simulated ns) some 30 minutes a run, far over the
time that the plan gives the bench.

*Cause:* a master-slave flip-flop has no transparent state, so every code needs a clock edge through all
19 drivers.

*Fix:* the driver's storage is one latch, transparent while CLK is low and holding while it is high. The
logic launches D on the rising edge and D is still by the falling edge (design review R9), so the latch
opens at the falling edge onto still data and all drivers switch on that edge, as before; it also has
8 devices fewer a driver (32). With CLK held low the static sweep needs no clock (``ip/sw_driver.spice``).

A DC sweep of the core does not converge point to point
-------------------------------------------------------
*Seen:* a ``.dc`` sweep of the whole core over the codes (a table of D levels against the sweep index)
fell back to dynamic gmin stepping at every point, about 1.5 s a point; a finer sweep or more iterations
made it slower.

*Cause:* the kit's rppd model (r3_cmc with its thermal node) in the bias block stops Newton's method from
following the sweep when the currents reroute; with the rppd resistors replaced by plain ones, in a
scratch copy only, the same sweep converged at once.

*Fix:* the ``inl`` bench's static sweep is a transient with the clock held low and each code held 10 ns,
read at its end (``measure/inl_bench.py``). The rppd resistors stay in the bias block.

The logic was silent in d_cosim
-------------------------------
*Seen:* in the first ``top`` run no output of the logic ever moved: no calibration, no LUT, no read-back.

*Cause:* ngspice's Icarus interface passes at most 32 bits through one port of the Verilog module; the
43-bit input port stopped the logic (a 33-bit output port hung the run).

*Fix:* ``rtl/bp_cosim.sv`` splits its input into ports of 32 and 11 bits and its output into 32 and 29;
d_cosim joins them in order, so the deck's node lists still read as one vector each.

The supply bench printed no figure
----------------------------------
*Seen:* ``supply`` ended without ``idd_ma``.

*Cause:* ``meas ... avg par('-1000*i(vdd)')`` inside ``.control`` fails with "no such vector".

*Fix:* ``let idd = -1000*i(vdd)``, then the average of ``idd`` (``benches/supply.sp``).

A ring without restoring inverters
----------------------------------
*Seen:* the first ring, five starved inverters alone, gave S = 0.91 at tt and 0.85 at ss, -40 C, and only
25 MHz (``osc``).

*Cause:* each stage switched the next at that stage's own threshold plus an overdrive that grows with the
current, so the delay did not scale as 1/I.

*Fix:* an unstarved inverter after each starved stage restores the ramp to a sharp edge at a threshold that
does not move with the current; the MIM loads were resized for about 40 MHz (``ip/ring_osc.spice``).

Restoring inverters at minimum size
-----------------------------------
*Seen:* S = 0.80 with minimum-size restoring inverters.

*Cause:* the mirrors' output conductance and the restoring inverter's lag behind a slow ramp.

*Fix, partial:* 4 um / 8 um restoring inverters and a 2 um / 2 um NMOS mirror: S = 0.875 at tt. S stays
0.75 to 0.92 over the corners, under the plan's 0.9 (open, in the pending list); the count step is still
0.13 to 0.16 %, within row 4's 0.25 %. Moving the starving switches to the rails, with or without matched
series devices, gave 0.77 to 0.81 and was dropped.

A short-channel mux drops too much
----------------------------------
*Seen:* mux switches of L = 0.13 um dropped 100 to 175 mV at 250 uA at ss, -40 C for widths of 10 to
30 um, against the 50 mV budget (design review R10).

*Cause:* the switch works at the edge of saturation with little overdrive, and the short device's
threshold is higher (the kit's halo implant).

*Fix:* L = 0.3 um, W = 40 um: 39 mV at ss, -40 C (``ip/meas_mux.spice``).

The osc bench took 10 minutes a run
-----------------------------------
*Seen:* simulating the whole M-period window twice (at IREF and IREF x 1.01) took 10.6 minutes a run.

*Cause:* two windows of about 1.7 us of the whole array and the ring.

*Fix:* the period is taken over 16 periods from the same edge as the window would start; on the ring alone
this matches 64-period windows within 0.005 of S. A run takes about 3.5 minutes. The second run first
stopped 20 ns after the first run's last edge and lost an edge at ss, 85 C, 1.32 V; it now runs one
period and 30 ns longer (``benches/osc.sp``).

Calibration waited on the divider
---------------------------------
*Seen:* in the first ``top`` run on transistors, cells 0 and 1 were measured by 0.66 us, but CAL_DONE rose
only at 1.51 us, after the ramp was due to start, so the ramp ran on D held at 0.

*Cause:* the 14 currents 2^22/c come from one sequential divider, one quotient bit a cycle (24 cycles a
current): 12 counts written and 2 measured need 1.34 us of division, far more than the plan's "sort in
0.2 us" once the windows are short (N_TARGET = 50).

*Fix:* ``rtl/bp_div.sv`` takes two quotient bits a cycle (two restoring steps in series), 12 cycles a
current; CAL_DONE now rises at about 0.9 us in the same sequence (Icarus). The bench's ramp starts at 1 us.

The inl bench read the cells before the bias had settled
--------------------------------------------------------
*Seen:* in the ``inl`` sweep at tt (seed 1) the total output current of the 19 single-cell patterns spread by
1.3 uA with each held 10 ns, and 0.3 uA held 30 ns; with 30 ns the half cells' counts moved by one and the
sorted order changed.

*Cause:* each switching kicks the bias nodes, which settle with a time constant of about 15 ns; 10 ns holds
leave about 0.1 % of a half cell's current in the reading, a share of the cells' 0.3 to 0.5 % spread.

*Fix:* the single-cell patterns, on which the order rests, are held 60 ns; the 256-code sweeps keep 10 ns,
where 30 ns moved the INL after calibration of that seed by 0.011 LSB (``measure/inl_bench.py``).

A repeated run checked its counts against a stale median
--------------------------------------------------------
*Seen:* in the logic case ``resort`` two equal CAL_N = 1 runs in a row, with cells 6 and 7 at 700 among
counts of 850, ended CAL_DONE and then CAL_ERR; and counts with cell 1 23 % above the median passed the
check after a clean run, though they fail it from reset (``resort_err`` = 3).

*Cause:* bp_cal enters C_SORT1 on the edge that raises ``sort_start``. At the next edge ``s1_done`` still
held the previous sort's flag, so the counts were checked against the median of a sort that had just
restarted.

*Fix:* C_SORT1 waits for ``s1_done`` with ``sort_start`` low (``rtl/bp_cal.sv``). Row ``cal_resort``
keeps the case. The lean logic has no ``s1_done``, and ``fault_logic`` now plants a tie-rule slip
(design review P6).

M written on the start edge was not the M of the run
----------------------------------------------------
*Seen:* in the logic case ``m_on_start`` a count-port write of M = 10 on the edge that took CAL_START let
cells 0 and 1 be counted over 10 periods beside counts over 11, and the run ended CAL_DONE. M = 4 written
with the start over no stored M was refused, and M = 0 written over a stored 4 ran.

*Cause:* the zero test and the run's periods read the stored M, which the same edge overwrote.

*Fix:* both take the written value when the write comes on the start edge (``rtl/bp_cal.sv``). Row
``cnt_m_on_start`` keeps the case.

The reset case missed outputs without an asynchronous reset
-----------------------------------------------------------
*Seen:* a scratch copy of bp_lut with the reset of D removed still gave ``unknown_outputs`` = 0.

*Cause:* the case sampled the outputs only after CLK edges, and D is loaded at the first edge.

*Fix:* the case also samples 0.5 ns after RST_N falls, before any CLK edge. The same scratch copy then
gives 19 unknown outputs, and one with CAL_DONE left unreset gives 1 (``benches/logic_cases_tb.sv``).

settle_ns moved with the time step
----------------------------------
*Seen:* the toggled step read 1.034, 0.995 and 0.848 ns at 50, 20 and 10 ps maximum step (tt).

*Cause:* an undershoot of 0.5 to 0.7 LSB sits near the band's edge, and at reltol 1e-4 each output node
is solved to about 0.1 mV, a sixth of an LSB of the differential output.

*Fix:* the settle deck sets reltol to 1e-5. It then reads 0.880 and 0.843 ns at both 50 and 100 ps, and
0.882 and 0.847 ns at 10 ps (``benches/settle.sp``).

Shorter inl holds saved almost nothing
--------------------------------------
*Seen:* cutting the sweeps from 7.6 to 3.6 us of simulated time saved 6 % of the CPU time.

*Cause:* each pattern costs about 40 time points, nearly all in the first ns after D moves.

*Fix:* trtol = 20 in the sweep decks (readings moved by at most 3e-5 LSB), the ring curve at a 50 ps step,
and no repeated singles (``measure/inl_bench.py``).

The top bench ran at trtol 1
----------------------------
*Seen:* the log says "Reducing trtol to 1 for xspice 'A' devices", and trtol set in the deck changed
nothing.

*Cause:* ngspice forces trtol to 1 wherever bridges or d_cosim are present.

*Fix:* ``set xtrtol=7`` in the control block: the ramp's samples moved by at most 1e-4 LSB, the ring's
period by 0.1 % and no count changed, for 40 % less time (``benches/gen_top.py``).

Continuous tap strips hid the strap drop
----------------------------------------
*Seen:* the extracted array's VSS drop ranged over 45 uV where the strap model gave 290 uV.

*Cause:* Magic's extraction gives tap diffusion no resistance, so each tap strip became an ideal wire
beside its strap.

*Fix:* single-contact tap islands in the straps, and a tap ring joined to the VSS bus at one point. The
range is then 187 uV (``layout/unit_array.py``).

Binary cells ran 0.1 % high on the drawn array
----------------------------------------------
*Seen:* ``carry_dnl_lsb`` 0.0124 at tt, over the 0.01 LSB row, with b3 to b0 0.09 to 0.14 % high.

*Cause:* every cell had a 0.3 um drain trunk, so the drop along it scaled with the cell's current, and the
units' output conductance turned it into current.

*Fix:* trunk widths in proportion to the cell's weight. ``carry_dnl_lsb`` is then 0.0003 LSB
(``layout/unit_array.py``).

KLU stalled on the drawn array
------------------------------
*Seen:* with the drawn array extracted with capacitance, the settle deck took 259 s for its first 30 ns
against 18 s with the schematic array, at 23 Newton iterations a time point instead of 3. With its
resistance too, 20 ns took more than 28 minutes.

*Cause:* the settle, top and inl decks had ``.option klu``. With the extracted coupling capacitors between
the cells' drain nodes and VBN (up to 93 fF) it needs many more iterations; the default solver does not
(17.8 s for the same 30 ns).

*Fix:* no deck uses KLU.

Every path mapped to the longest one
------------------------------------
*Seen:* in the first pipelined cut of the logic, the worst setup slack of a synthesis as the flow makes it,
timed at the slow library with a 5 % derate, was -2.35 ns, with 24-bit adds taking about 5.8 ns.

*Cause:* the flow's ABC script has no delay target and maps every path only as fast as the design's
longest path needs. The 4-operand total, the x7 and the pair sum set that length, and every other path was
relaxed up to it.

*Fix:* every add or compare wider than 13 bits is split over two cycles (``rtl/bp_sort3s.sv``). The same
estimate then gave +0.54 ns with ideal clocks.

The logic fault slipped past the repeated run
---------------------------------------------
*Seen:* with ``tests/faults/fault_logic.patch`` applied to the pipelined logic, ``resort_err`` was 0.

*Cause:* with the median's bounds registered, the slip checks a run against the previous run's median,
and the case's repeated runs all had the same median.

*Fix:* the case adds a run whose counts are 30 % above the last run's (``benches/logic_cases_tb.sv``).
With the patch ``resort_err`` is 1.

Back-to-back division in the divisor pick
-----------------------------------------
*Seen:* starting the next division in the cycle that keeps a result cost -0.10 ns of slack unplaced and
-0.71 ns after a quick placement.

*Cause:* the count being kept was cleared from the pending set through the keep test, so the keep
decision ran into the pick of the next divisor.

*Fix:* the count being divided is left out of the pick by a one-hot register, and the pick is an AND-OR
select (``rtl/bp_sort3s.sv``). Placed, the estimate is -0.40 ns.

The model's INL curve off by a sawtooth
---------------------------------------
*Seen:* ``model_err_lsb`` 0.141 LSB at tt, seed 1, ramping within every 32-code segment.

*Cause:* 6 ns after a code change both outputs still carry a common transient, so a cell read from IOUTP
alone came out about 0.5 % of a binary cell high. The differential output hardly moves (0.008 LSB against a
30 ns hold).

*Fix:* the model takes each cell as half its differential step (``measure/model_params.py``). The gap is
then 0.022 LSB.

The model's ring re-armed itself in zero time
---------------------------------------------
*Seen:* a model run in Icarus was killed after 95 s.

*Cause:* the ring's edge test had a 1 fs tolerance against waits rounded to 1 ps, so it re-armed itself
without advancing time.

*Fix:* an edge within 1 ps is due (``model/bp_dac_model.sv``).

The D register behind delay buffers
-----------------------------------
*Seen:* in the first flow run, setup was -0.233 ns at the slow corner on D[18], and the D register's clock
latency was 1.64 ns.

*Cause:* the tree builder pads the free registers' clock up to the gated tree's latency (CTS-0033), here
with 15 sg13g2_buf_16.

*Fix:* ``-no_insertion_delay`` in the tree's arguments (``flow/config.mk``). The latency is 0.61 ns and
D's slack +0.80 ns. With the lean logic the free tree has fewer sinks, and the flow bench on 148711d
gives 0.49 ns and +0.90 ns. The root tree still has three levels of sg13g2_buf_16 for about 40 sinks
under the kit's fanout of 8, so the plan's 0.4 ns stays listed (pending row ``d_latency``).

A shared input failed setup after hold repair
---------------------------------------------
*Seen:* setup -0.028 ns at the slow corner on CNT_ADDR[1] to the CNT_RDATA register.

*Cause:* a 0.77 ns hold delay cell sits on the input ahead of a fanout that splits between gated registers
(late clock) and the free CNT_RDATA register (early clock). The flow's own estimate showed +0.03 ns, but the
bench's extraction makes the wires 11 % heavier at slow.

*Fix:* a setup margin of 0.15 ns in the flow's repair (``flow/config.mk``). The bench then gives +0.071 ns.

The flow on one thread under signoff
------------------------------------
*Seen:* with ``NUM_CORES=$(nproc)`` the flow bench's detailed route ran on one thread under
``signoff sim`` (pin access took 1:39 of CPU in 1:39), although three threads given as a number had run
on three.

*Cause:* nproc reports what OMP_NUM_THREADS allows when that is set (``OMP_NUM_THREADS=1 nproc`` prints
1). The bench's environment was not printed, so that it sets the variable is inferred, not seen.

*Fix:* ``getconf _NPROCESSORS_ONLN`` in ``flow/run.sh``. In the CI run of b1c7ab9 the route ran on 8
threads (pin access 1:33 of CPU in 19 s).

The lean logic over its area budget
-----------------------------------
*Seen:* the logic must stay within 1,000 flip-flops and 100,000 um^2 of cells after the stock flow's
synthesis, with every path within a period at the slow corner. Five attempts, each synthesised with
``flow/config.mk`` (``make ... synth``):

1. One sequential datapath on flip-flop files (a divider, an adder and a comparator, sums kept in place
   and subtracted back): 1,108 flip-flops, 171,842 um^2. The files' read multiplexers and the enable
   multiplexer on every bit made up most of the logic.
2. Count and current files as latch files with a clock gate per entry, one ALU for adds and compares:
   578 flip-flops and 504 latches, 107,466 um^2 (hierarchical synthesis).
3. The sort's restoring subtractions dropped (the overwritten entries divided again in the background),
   the LUT as a latch file, the window's count sum and a copy of ``periods - 1`` unregistered, and the
   area-oriented mapping: 554 flip-flops, 101,584 um^2, but setup missed by 0.79 ns after the clock tree.
4. Timing closed at synthesis by a register after the program's decode, one-hot file selects, a
   compare's zero from operand equality, stage 1 moving its cell in one step, and a two-cycle path
   for latch-file reads that the program never makes in the cycle after a write: 611 flip-flops,
   546 latches, 106,709 um^2, but setup missed by 0.52 ns after the clock tree.
5. A read stage ahead of the ALU and the other cuts of 'The lean logic's setup after routing': 685
   flip-flops, 546 latches, 48 clock gates, 110,107 um^2, every path within the period after routing
   (flow bench, commit 148711d).

*Cause:* the storage that the sort needs (14 counts, 14 currents of 25 bits, the permutation and the
LUT, about 600 bits) with its read ports takes about 44,000 um^2 on its own (a latch-file skeleton
with only the minimum ports, synthesised alone), and the window counter, the divider and the
sequencer about 35,000 more. Closing 4 ns at the slow corner then costs registers and one-hot selects
that the area mapping alone does not give back.

*Fix:* none within the budget. The flip-flop bound is met; the area stays listed (pending row
``logic_area``) with the smallest figure that also meets timing, 110,107 um^2.

A count taken as it was stored stayed unranked
----------------------------------------------
*Seen:* in the `logic` bench's f2 case a lone idle write was not divided within 14 cycles, and the clock
gate stayed open: stage 1 ranked the written cell twice.

*Cause:* stage 1 cleared the cell's flag and set it from the write in the same assignment, with the write
last.

*Fix:* the flag is cleared after the write is merged in (``rtl/bp_sort3s.sv``).

A latch file read through its open latch
-----------------------------------------
*Seen:* after the clock tree, paths from the current file's latches into the ALU missed setup by about
0.8 ns at the slow corner.

*Cause:* the latches open on the edge that registers their data, so a read in the next cycle starts
about 1.1 ns late, the time the data takes to pass the open latch.

*Fix:* the sort program reads no entry in the cycle after writing it, and stage 1 drops every compare of
a count stored at the edge before; the SDC gives those paths two cycles, and
``benches/file_reads.svh`` fails any run of the logic benches that reads an entry early.

The lean logic's setup after routing
------------------------------------
*Seen:* with the program's reads moved to two cycles, the flow bench still missed setup at the slow
corner. After the clock tree (flow bench on the logic of ddb4dae) the ALU's low half missed by 0.52 ns,
the path running from the one-hot selects through the file multiplexers into the 15-bit adder. With a
read stage added, the routed run missed by 0.205 ns on CNT_ADDR to CNT_RDATA, and by up to 0.15 ns into
stage 1's move in ``perm`` and into the divider's start. The stock repair had also put a chain of about
50 buffers between a count latch and the ALU's operand registers, which then missed their two cycles.

*Cause:* every latch-file read shared a cycle with the logic after it. CNT_ADDR reaches the gated count
file, whose clock is about 0.9 ns later than the free clock, so it carries a 0.59 ns hold delay at the
slow corner, and the read register on the free clock took that delay into its own path. The repair
rebuffered the count latches' outputs in favour of that path, pushing their other loads further back.
Stage 1 searched ``perm`` for its cell's position in the cycle of the move, and the divider took its start
from the divisor's bit length through the count file's multiplexer.

*Fix:* the ALU reads the low halves of its file operands into registers a cycle before adding them and
the high halves while the low half is added (a verdict now acts five cycles after its compare, the
program takes 65 cycles), CNT_RDATA's register is clocked through a gate held open, stage 1 registers
its cell's position during the scan, and the divider takes a reciprocal's start in its first cycle.
The SDC gives the count file's paths into ``bp_sort3s`` two cycles, and the divider takes a count
stored at the last edge from the file's data register. The flow bench on 148711d then has 0 route
violations, setup slack 0 at slow (count-file latches borrowing, the worst flip-flop endpoint +0.04 ns)
and hold slack +0.014 ns at fast.

The lean logic's flow took twice the CPU
----------------------------------------
*Cause:* the latch files' multiplexers start detailed routing with about 5,000 violations. At the
45 % utilisation kept from the flip-flop logic the router needed nine passes, 89 of the flow's 115
CPU-minutes (flow bench, commit 148711d, on a machine shared with other jobs), against 50 for the whole
flow of the earlier logic.

*Fix:* 35 % utilisation and a placement density of 0.50 (``flow/config.mk``): five passes, 44
CPU-minutes, 61.5 for the whole flow, with setup slack 0 at slow and hold +0.026 ns at fast. Tried and
not taken, each a flow bench run of the same RTL: 28 % (54 CPU-minutes in the router, 72.9 in all), the
kit's own routing tracks at 35 % (6,953 violations at the first pass against 4,878; stopped), one site of
cell padding in placement (39.1 CPU-minutes, but setup slack -0.107 ns at slow), the same with a setup
margin of 0.30 ns, and padding in detailed placement alone (both failed: a diode for one antenna
violation found no room among the fillers).

A pending row for a row that no configuration held
--------------------------------------------------
*Cause:* ``signoff/pending`` listed ``bucket_pair:spec:logic_area`` for the logic's area while the flow
bench printed ``cell_area_um2`` and no row judged it, so signoff found nothing failing under the row and
failed the run (CI of 66c7902).

*Fix:* project rows ``logic_flip_flops`` and ``logic_area`` on the flow bench's figures, with the
budgets of architecture section 3; the pending row now stands over a row that fails.
