Bucket-Pair datasheet
=====================

Bucket-Pair is an 8-bit, 250 MS/s current-steering DAC for the IHP SG13G2 process. It delivers 4 mA full
scale, differential, into 50 ohm and 1 pF per side to VDD, from a 1.2 V supply (1.08 to 1.32 V) over -40 to
85 C, with a 125 uA reference current. The three MSBs are fourteen half cells of 16 LSB, and the five LSBs
are binary cells of 16, 8, 4, 2 and 1 LSB. All 255 unit sources sit in one common-centroid array.

The half cells are calibrated in the foreground. A current-starved ring oscillator is run by one half cell
at a time through a mux, and the logic counts reference half periods over a fixed number of its periods.
It takes each cell's current as the reciprocal of its count, sorts the cells in three stages (3S-CS), pairs
the smallest with the largest into seven virtual unary cells, orders the pairs so that their errors
cancel along the code range, and writes that switching order into the LUT that decodes the three MSBs.
The half-unary structure and the sort follow "Linearity Improvement of a Current-Steering DA Converter by
Three-Stage Current Source Sorting" (Mohyar and Kobayashi, sections 2 and 4).


Performance
-----------

Figures from the whole `.ci/run` on a clean clone of commit 0ec21f0 (2026-12-24), over the four locked corners,
the crossings that rows name and five mismatch seeds where a row asks for them. The drawn array's
configuration ended SIGNOFF PASS; the whole DAC's ended SIGNOFF OPEN, with every row of the specification
met and the logic's cell area over the plan's budget (below).

.. list-table::
   :header-rows: 1
   :widths: 34 12 22 18 14

   * - row (specification, section 6)
     - limit
     - worst (range)
     - where
     - from
   * - 1, INL after calibration (inl_cal)
     - 0.8 LSB
     - 0.198 LSB (0.045 to 0.198)
     - ss_cold seed 1, of 4 corners x 5 seeds
     - transistors
   * - INL before calibration (inl_raw), printed beside
     - none
     - 0.330 LSB (0.182 to 0.330)
     - 4 corners x 5 seeds
     - transistors
   * - 2, DNL after calibration (dnl_cal)
     - 0.5 LSB
     - 0.240 LSB (0.050 to 0.240)
     - ss_cold seed 1
     - transistors
   * - 3, full-scale settling of the differential output (settle), alone and after 52 full-rate steps
     - 3 ns
     - 2.24 ns (0.84 to 2.24)
     - ss_cold, toggled
     - transistors
   * - 3, full-scale settling of the differential output on the array with its resistance (settle_drawn)
     - 3 ns
     - 1.87 ns (0.88 to 1.87)
     - ss_cold
     - array extracted with R
   * - 4, count step (count_step, count_step_fast)
     - 0.25 %
     - 0.159 % (0.129 to 0.159)
     - ss_hot; 0.145 % at ff_hot, 1.08 V
     - transistors
   * - 4, time to measure one cell (cell_time, cell_time_slow)
     - 2 us
     - 1.848 us (1.812 to 1.848)
     - ss_cold, also at 1.32 V
     - transistors and RTL
   * - 5, median INL after over before, 200 draws (cal_gain)
     - 0.6
     - 0.536 (0.523 to 0.536)
     - tt, of 4 corners
     - model
   * - 6, SFDR near fs/10 after calibration (sfdr), worst of 20 draws
     - 50 dBc (58 stretch)
     - 65.5 dBc (65.5 to 67.2)
     - ss_cold, of 4 corners
     - model
   * - 7, supply current at full-scale code (supply)
     - 10 mA
     - 5.25 mA (4.37 transistors, 0.88 logic)
     - tt
     - transistors and logic after global routing (estimate)
   * - model against the transistors' INL curve (model_fit)
     - 0.15 LSB
     - 0.025 LSB (0.014 to 0.025)
     - ff_hot seed 5, of 4 corners x 5 seeds
     - model and transistors
   * - whole DAC: settled 64-code ramp (function)
     - 0.5 LSB
     - 0.028 LSB (0.017 to 0.028)
     - ff_hot, of 4 corners
     - transistors and RTL
   * - whole DAC: counts and LUT (measure, lut)
     - 1 count, 0
     - 0, 0
     - 4 corners
     - transistors and RTL
   * - logic bench failures, unknown outputs after reset (logic_bench, logic_reset)
     - 0, 0
     - 0, 0
     - Icarus
     - RTL and model
   * - stock flow: route violations, setup and hold slack at the slow and fast corners with 5 % derate
     - 0, 0 ns, 0 ns
     - 0, 0 ns (a latch borrowing), +0.026 ns
     - slow and fast
     - routed logic
   * - calibration logic after synthesis: flip-flops (logic_flip_flops) and cell area (logic_area)
     - 1,000, 100,000 um^2
     - 685 (with 546 latches and 48 clock gates), 110,107 um^2: the area is missed
     - stock flow
     - synthesised logic

"Transistors" means every block on its schematic with the unit array drawn and extracted with its
capacitance. The array's resistance is judged on its own (settle_drawn, and a carry DNL of 0.0004 LSB
without mismatch against 0.01 LSB).

The model's SFDR is set by the 8-bit quantisation and the remaining mismatch: an ideal 8-bit converter
gives 67.4 dBc at this bin. The model's step response is linear and the same on both sides, so settling
and timing skew do not show in it.

Curves
------

.. image:: inl_dnl.png

.. image:: settle.png

.. image:: ring.png

.. image:: model_draws.png

.. image:: model_spectrum.png

.. image:: unit_array.png

Each plot names the run it comes from; ``python3 -m measure.plots build/signoff/bucket_pair RUN_LABEL``
draws them from a whole sign-off run, and ``layout/png.py`` draws the layout.

Ports
-----

Analog ports of the core:

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - port
     - dir
     - function
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground; the output loads return to VDD
   * - IREF
     - in
     - reference current, 125 uA (8 LSB) sunk by the core
   * - IOUTP, IOUTN
     - out
     - differential output currents; code 255 puts 255 LSB (3.98 mA) into IOUTP

Logic ports of ``bp_top``, all synchronous to CLK except RST_N, CAL_START and OSC, which pass
synchronisers:

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - port
     - dir
     - bits
     - function
   * - CLK
     - in
     - 1
     - 250 MHz sample clock
   * - RST_N
     - in
     - 1
     - reset, active low, asynchronous assert and synchronous release
   * - CAL_START
     - in
     - 1
     - a rising edge starts a calibration; an edge during a run is ignored
   * - CAL_N
     - in
     - 4
     - half cells measured in a run, 1 to 14 (14 for a full calibration)
   * - N_TARGET
     - in
     - 11
     - count window in half reference periods, 850 in normal use
   * - CNT_ADDR, CNT_WDATA, CNT_WE
     - in
     - 4, 11, 1
     - count port write
   * - CNT_RDATA
     - out
     - 11
     - count port read, registered
   * - CODE
     - in
     - 8
     - input code
   * - CAL_DONE, CAL_ERR
     - out
     - 1, 1
     - result of the last calibration, cleared by the next accepted CAL_START

``bp_top`` drives the core's D[18:0], DIS[13:0], MUXEN[13:0] and OSCEN through kit buffers and takes its
OSC. D[13:0] are the half cells, D[14] the 1-LSB cell up to D[18], the 16-LSB cell.

Count port
----------

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - CNT_ADDR
     - bits
     - entry
   * - 0 to 13
     - 11
     - count of half cell i, in half reference periods (2 ns)
   * - 14
     - 7
     - M, the oscillator periods of every window of a run, or 0 when none is stored
   * - 15
     - 11
     - reads 0, writes are ignored

Writes are taken only while no calibration runs. A count written or measured is divided again in the
background, so writes may come on successive clocks. Counts kept from an earlier run hold only at the
supply and temperature at which they were taken.

Operation
---------

After reset the LUT holds the natural order, (0,1), (2,3) ... (12,13), which is the converter before
calibration. A full calibration (CAL_N = 14) first probes cell 0 over 8 periods and sets M =
floor(8 * N_TARGET / c0) for the run, then measures each half cell for about 1.8 us, sorts, and writes the
LUT. CAL_DONE rises with the LUT write and the new order applies from the next code. While a run lasts
every cell that is not measured steers to IOUTN, so the output is not valid. A partial calibration
(CAL_N < 14) measures cells 0 to CAL_N - 1 over the stored M and keeps the other counts.

A calibration ends with CAL_ERR, and the LUT keeps what it held, when the ring gives no edge for 256
cycles, a count passes 2047, a count lies more than 20 % from the median, CAL_N is 0 or above 14, or a
partial run finds no stored M. The logic notes hold the sequence and the window in detail.

Operating conditions
--------------------

============================== ============================================
supply VDD                     1.08 to 1.32 V, 1.2 V typical
temperature                    -40 to 85 C
reference current IREF         125 uA, from a source of 1 MOhm or more
load                           50 ohm and 1 pF per side, to VDD
output compliance              VDD - 0.2 V to VDD
clock                          250 MHz, D launched on the rising edge
============================== ============================================

The locked corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives), ss_hot (1.08 V, 85 C,
worst-case passives) and ff_hot (1.32 V, 85 C, best-case passives). The crossings that no corner holds are
in the crossings notes.

How the figures are measured
----------------------------

- INL and DNL are end-point figures of a static code sweep. The line runs through codes 0 and 255, one
  LSB is their difference over 255, and DNL[k] is the step from code k - 1 to k less one LSB.
- `inl` holds each half cell alone, then every code in natural order, on transistors. The ring's simulated
  count-versus-current curve turns the cells' currents into counts, quantised at N_TARGET = 850 with a
  window phase drawn from the seed, the logic's own sorting modules give the order, and a second sweep
  runs every code in that order.
- `settle` times a step of code 0 to 255 from the falling CLK edge that latches it, to the last exit
  from a band of 0.5 LSB about the final value. The figure is of the differential output, IOUTP - IOUTN.
  Either output alone carries a common-mode tail after each switching and does not settle to 0.5 LSB
  within 3 ns. The final value is the output averaged over a whole clock period that starts 150 ns
  after the edge, where the bias tail has decayed. One step starts from rest, and the other follows at
  least 50 full-rate toggles of 0 and 255.
- `osc` runs one half cell, the mux and the ring with the logic's own wait, and repeats the window with
  IREF 1 % higher. The two periods give the ring's sensitivity S, and the count step is 1 / (N * S). The
  cell time is taken from the logic's own cycles in Icarus for a cell three sigma weaker than cell 0.
- `count_pair` counts half cells 0 and 1 at one M and compares cell 1's count with the count that their
  operating currents and the ring's sensitivity predict.
- `array` reads each cell's static current on the array extracted with resistance, with no mismatch. The
  carry DNL is the mean over the seven 32-code carries of (pair - binary cells) / LSB - 1.
- `top` runs the whole DAC on transistors with the logic in Icarus through d_cosim: 12 counts written
  through the count port, cells 0 and 1 measured with N_TARGET = 50, the sort and the LUT write, then a
  64-code ramp at 250 MS/s.
- `supply` averages the core's current over ten clock periods at full-scale code on transistors, and adds
  the logic's from its own run of the stock flow to global routing: OpenROAD's power at the typical
  Liberty, wires estimated from the global routes, CODE held, both clock gates shut and only the clock
  toggling. The logic's share is an estimate. On the same netlist after detailed routing and extraction
  the free-running part came to 1.307 mW, against 1.351 mW from the global routes (the supply bench of
  the CI run of faaecfd, and flow/run.sh --global on 2026-12-23).
- `flow` runs the stock flow through detailed routing, extracts the wires with the kit's rules, and times
  the slow and the fast Liberty one a session with a 5 % derate.

Design notes
------------

These notes keep the operating points and the reasons behind the analog blocks' sizes. Figures are from
hand runs of the named bench on the schematic, with no mismatch, unless a sign-off run is named.

Cell: cascode and switch pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every cell is a cascode over its units' common drain ``s`` and a differential pair of switches over the
cascode's drain ``cd``. Widths scale with the cell's units n, as n fingers of the unit width. The
drivers swing the switch gates from VSWL to VDD, so the off switch sits well below threshold and the on
switch stays saturated with its drain at VDD - 0.2 V or higher.

Operating points with the bias block, all cells on and the output at VDD - 0.2 V:

============================ ======= ======= ======== =========== ============== ============
corner                       s (V)   cd (V)  cd - s   unit Vdsat  cascode Vdsat  switch Vgs
============================ ======= ======= ======== =========== ============== ============
tt, 1.2 V, 27 C              0.331   0.687   0.357    0.209       0.146          0.513
ss, 1.08 V, -40 C            0.246   0.497   0.251    0.174       0.124          0.583
ss, 1.08 V, 85 C             0.337   0.559   0.222    0.248       0.170          0.521
ff, 1.32 V, 85 C             0.416   0.875   0.459    0.243       0.166          0.445
============================ ======= ======= ======== =========== ============== ============

At ss, -40 C the cascode has 27 mV over its Vdsat + 0.1 V. The unit carries 15.81 uA at tt and 15.70 uA
at ss, -40 C.

Switch driver
~~~~~~~~~~~~~

Each driver is one latch, transparent while CLK is low and holding while it is high. The logic launches D
on the rising edge and D is still before the falling edge (design review R9), so every latch opens at the
falling edge onto still data and all 19 drivers switch together. They hold through the rising edge while
the logic changes D. With CLK held low the latch is transparent, and a static code sweep needs no clock.

True and complement are latched side by side through equal transmission gates, so GP and GN leave on the
same edge through equal paths. Two NAND gates add DIS, and the output stage swings the switch gates from
VSWL to VDD. GP is high for D = 1 (current to IOUTP), GN for D = 0, and DIS = 1 puts both at VSWL, so the
cell steers to neither side while it is measured.

The raised low level keeps the off switch well below threshold while the gate swings less than rail to
rail, so it couples less charge into cd and the outputs, and the switch turns on sooner. The crossing
point is high: the PMOS pulls up with a full VDD of Vsg while the NMOS pulls down to VSWL with body
effect, so the rising gate passes the falling one above mid-swing and cd always has a conducting switch.

The output stage is W = 0.4 um + n x 0.4 um (PMOS) and 0.2 um + n x 0.5 um (NMOS) for a cell of n units.
A first cut at 0.12 um and 0.04 um a unit left the falling gate 3 ns long at ss, -40 C. Logic devices
are 0.3 um NMOS and 0.6 um PMOS at L = 0.13 um unless stated. Whatever the operating point leaves in the
latch is overwritten in the first low half period of the clock, so benches run the clock for some periods
before they measure.

Measurement mux
~~~~~~~~~~~~~~~

While half cell i is measured, DIS_i holds both of its switches off, so its whole current flows through
mux switch i into the ring's PMOS diode, and cd_i sits at MEAS less the switch's drop. The drop at
250 uA is 39 mV at ss, -40 C, 48 mV at tt, 52 mV at ss, 85 C and 61 mV at ff, 85 C, 1.32 V, where the
headroom is larger. The budget of 50 mV holds at ss, -40 C, where the headroom is least.

The 13 off switches leak 1.3 nA from MEAS at ff, 85 C, 1.32 V, mostly junction leakage: 5e-6 of a cell
against the 1e-4 allowed. It is the same for every measured cell, so it cancels in the sort. Each switch
adds about 25 fF to its cd node.

Ring oscillator
~~~~~~~~~~~~~~~

Each of the five stages is an inverter starved on both edges by mirrors of the input diode at 1/8 of
its current (about 31 uA), ramping a MIM load, and an unstarved inverter that restores the ramp to a
sharp edge at its own switching point. The period is T = 5*C*VDD/Is, inversely proportional to the
cell's current. T also follows VDD and the MIM's corner, which is why the logic's probe of the first
cell sets the window's length in periods for each run.

OSCEN low stops the ring with every stage node held high and every branch cut off, and pulls MEAS to
VDD. The stopped ring leaks 3.7 nA at tt and 0.18 uA at ff, 85 C, 1.32 V.

The count's sensitivity to current, S = -(dT/T)/(dI/I), is 0.87 at tt, 0.80 at ss, -40 C, 1.08 V,
0.75 at ss, 85 C, 1.08 V and 0.92 at ff, 85 C, 1.32 V (`osc` bench). The ring alone with an ideal
current into MEAS gives the same. It falls short of the plan's 0.9 for two reasons:

- A mirror in this kit passes about 0.96 of a relative change (gds/gm of the diode about 0.04), and the
  NMOS path has two mirrors.
- The restoring inverter lags a slow ramp, and the lag grows as the ramp slows.

No row bounds S itself. With it, the count step 1/(N*S) at N = 850 stays at 0.13 to 0.16 %, within the
0.25 % of row 4.

Bias
~~~~

IREF runs into a replica of 8 units with its own cascode, so a unit carries IREF/8. VBC comes from a
triode device of the unit's length under a cascode-density device, so s tracks the unit's Vdsat over
temperature. VSWL comes from a wide NMOS diode whose gate sits one rppd drop above its drain. All branch
currents come from IREF through mirrors: the bias has no self-biased loop and no feedback amplifier.

The bias draws IREF (125 uA from the bench's source), 31 uA for the mirror reference, 31 uA for the
VBC stack and 62.5 uA for the VSWL diode. Its operating points, from hand runs on the schematic:

============================ ======== ======== ======== ========== =============
corner                       VBN (V)  VBC (V)  s (V)    unit (uA)  s - Vdsat (mV)
============================ ======== ======== ======== ========== =============
tt, 1.2 V, 27 C              0.445    0.776    0.331    15.81      121
ss, 1.08 V, -40 C            0.501    0.773    0.246    15.70      72
ss, 1.08 V, 85 C                                        15.73      90
ff, 1.32 V, 85 C                                        16.09      173
============================ ======== ======== ======== ========== =============

Of the unit's current 0.6 to 0.7 % comes from the bench source's 1 MOhm. The triode device's Vds sets s,
and it rises with temperature as the unit's Vdsat does, since both follow 1/sqrt(beta). VSWL sits at
0.21 V at tt, 0.29 V at ss, -40 C and 0.14 V at ff, 85 C.

At ff, 85 C the replica's cascode is in triode (VBN - sr is 51 mV, VBN only 0.39 V), so sr sits 74 mV below
the cells' s and the units carry 2 % more than the replica. This is a full-scale gain error, equal in every
cell, and no row bounds the full-scale current.

With a plain VSWL diode (0.40 V at ss, -40 C, 1.08 V) the drivers' pull-down NMOS kept about 0.1 V of
overdrive, and nearly none while VSWL bumped after a step, so the falling switch gate took 3 ns. The rppd
drop in the diode's gate lowers VSWL by about 0.1 V. After a full-scale step the 0.15 V bump on VSWL decays
in about 5 ns, and at ss, -40 C the off switches still sit 0.6 V below their threshold.

Unit array
~~~~~~~~~~

The 255 units and 69 dummies sit on an 18 x 18 grid (92 um x 156 um), each unit its own device. Every
position is paired with its point mirror, and both go to one cell, so a linear gradient cancels in every
cell. b0 sits beside the centre dummy, and b4 takes the 8 pairs at the mean squared radius. The other pairs
are dealt from the centre outwards in an order reversed every round, then swapped between cells until each
cell's mean VSS drop, in a strap model of the drawn VSS (Metal1 straps fed from both sides by stacked side
buses, the kit's typical sheet resistances), lies within 5 uV of the array's mean. The rule is 20 uV, about
0.02 % of a unit; ``tests/test_gen_unit_array.py`` checks it.

Rows come in pairs about a shared drain channel with a track for VBN and one for each cell. The drain
trunks run to ports on the bottom edge and are as wide as their cell's weight, so every unit sees about the
same drop along its drain wire. They are not of equal length.

Magic's extraction makes the stacked side buses stiffer than the strap model does: the vertical bowl is
about 25 uV against 110 uV. In the extracted network every cell lies within 18 uV of the mean except b0,
53 uV above it. b0 then runs 0.056 % low at tt, about 0.0006 LSB, and the `array` bench's carry DNL stays
at 0.0002 to 0.0004 LSB over the corners against its 0.01 LSB row.

The drain tracks of neighbouring cells couple by up to 52 fF, and a cell's drain to VBN by up to 94 fF
(capacitance-only extraction). The extracted drain capacitance is 122 to 195 fF a half cell.
