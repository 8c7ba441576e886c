Circuit notes
=============

These notes keep the operating points and the reasoning behind the analog blocks' sizes. Figures are
from hand runs of the named bench on the schematic, with no mismatch, unless a sign-off run is named.

Cell: cascode and switch pair
-----------------------------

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
-------------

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
---------------

While half cell i is measured, DIS_i holds both of its switches off, so its whole current flows through
mux switch i into the ring's PMOS diode, and cd_i sits at MEAS less the switch's drop. The drop at
250 uA is 39 mV at ss, -40 C, 48 mV at tt, 52 mV at ss, 85 C and 61 mV at ff, 85 C, 1.32 V, where the
headroom is larger. The budget of 50 mV holds at ss, -40 C, where the headroom is least.

The 13 off switches leak 1.3 nA from MEAS at ff, 85 C, 1.32 V, mostly junction leakage: 5e-6 of a cell
against the 1e-4 allowed. It is the same for every measured cell, so it cancels in the sort. Each switch
adds about 25 fF to its cd node.

Ring oscillator
---------------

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
----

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
----------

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
