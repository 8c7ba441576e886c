* bias: Bucket-Pair bias from the reference current IREF (125 uA = 8 LSB, sunk here).
*
*   VBN   gate of the 255 units: IREF runs into a wide-swing replica of 8 units with its own cascode
*         (same unit size and the same cascode density as a cell), so a unit carries IREF/8 = 15.625 uA.
*   VBC   cascode gate, from a low-voltage cascode bias stack: a triode device of the unit's L under a
*         cascode-density device, both gates at VBC. The triode device's Vds sets s; it rises with
*         temperature as the unit's Vdsat does, since both follow 1/sqrt(beta).
*   VSWL  the drivers' low level, from an NMOS diode at 62.5 uA whose gate sits one rppd drop
*         (about 0.1 V) above its drain: 0.21 V at tt, 0.29 V at ss, -40 C, 0.14 V at ff, 85 C.
* Branch currents come from IREF alone through NMOS mirrors (gate VBN) and one PMOS mirror: there is no
* self-biased loop and no feedback amplifier. Supply: IREF 125 uA (from the bench's source), mirror
* reference 31 uA, VBC stack 31 uA, VSWL diode 62.5 uA.
* Operating points (hand runs, schematic): VBN 0.445 V, VBC 0.776 V, s 0.331 V at tt; VBN 0.501 V,
* VBC 0.773 V, s 0.246 V at ss, 1.08 V, -40 C (s <= 0.30 V there, the plan, section 5; design review
* R10); a unit carries 15.81 uA at tt, 15.70 uA at ss, -40 C, 15.73 uA at ss, 85 C and 16.09 uA at ff,
* 1.32 V, 85 C, with 0.6 to 0.7 % of it from the bench source's 1 MOhm. At ff, 85 C the replica's
* cascode is in triode (VBN - sr = 51 mV): VBN = Vgs of the unit is only 0.39 V there, so sr sits
* 74 mV below the cells' s and the units carry 2 % more than the replica. A full-scale gain error,
* equal in every cell; no row bounds the full-scale current.
* Junctions: single finger as = ad = W*0.34u, ps = pd = 2*(W + 0.34u) unless the device has fingers.
.subckt bias VDD VSS IREF VBN VBC VSWL
* --- replica: 8 units (as in unit_array: 3 um / 1.4 um), gates on the diode node IREF ---
xmr1 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr2 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr3 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr4 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr5 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr6 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr7 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr8 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* Replica cascode: 8 x the cell's 3 um / 0.3 um per unit (cell_sw), so sr matches s of every cell.
xmrc IREF VBC sr VSS sg13_lv_nmos w=24u l=0.3u ng=8 as=5.01p ad=5.01p ps=27.42u pd=27.42u
* VBN: the diode voltage through an rppd low-pass (2 kOhm with the array's 7.8 pF of gates and the
* decoupling, about 20 ns), which keeps the switching of the s nodes (through each unit's Cgd) out
* of the reference diode. No DC current flows in it.
xrf IREF VBN VSS rppd w=0.5u l=3.6u
* --- mirror reference: 2 units (31.25 uA) into a PMOS diode ---
xms1 pd1 VBN VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xms2 pd1 VBN VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS diode and mirrors: L = 1 um for matching and output resistance, Vsg about 0.6 V at 31 uA.
xmp1 pd1 pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 31 uA into the VBC stack
xmp2 vbc_i pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 x 31 uA into the VSWL diode
xmp3 gsw pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4 gsw pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- VBC stack (31 uA) ---
* Upper device: the cell's cascode density (2 units' current, 2 x 3 um / 0.3 um), Vgs as a cascode's.
xmcb vbc_i vbc_i xb VSS sg13_lv_nmos w=6u l=0.3u ng=2 as=1.59p ad=1.59p ps=7.14u pd=7.14u
* Lower device: unit L, in triode with gate at VBC; its Vds (0.336 V at tt) becomes s.
* W set by the operating-point runs: s - unit Vdsat = 72 mV at ss, -40 C (>= 50 mV; s 0.246 V <= 0.30 V),
* 121 mV at tt, 90 mV at ss, 85 C, 173 mV at ff, 85 C (1.32 V leaves room there).
xmtb xb vbc_i VSS VSS sg13_lv_nmos w=1.05u l=1.4u as=0.357p ad=0.357p ps=2.78u pd=2.78u
* VBC to the cells through a short rppd (500 Ohm) so the decoupling below sets the cascodes' gate
* impedance at high frequency.
xrc vbc_i VBC VSS rppd w=0.5u l=0.7u
* --- VSWL: NMOS diode, wide and in moderate inversion for low impedance; it sinks the gate charge that
* the drivers dump into VSWL. Its gate sits 62.5 uA x 1.6 kOhm (rppd, 6 squares) above VSWL, so VSWL is
* about 0.1 V below a plain diode's Vgs. With the plain diode (0.40 V at ss, -40 C, 1.08 V) the drivers'
* pull-down NMOS had VDD - VSWL - Vth(body) of about 0.1 V, and rose to near zero as VSWL bumped:
* the falling switch gate took 3 ns, which set the settling time at ss, -40 C. ---
xrsw gsw VSWL VSS rppd w=1u l=6u
xmsw VSWL gsw VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=8.2p ad=8.2p ps=46u pd=46u
* --- decoupling (cap_cmim, 1.5 fF/um^2) ---
* VBN: 1.5 pF beside the array's own gate capacitance.
xcbn VBN VSS cap_cmim w=32u l=32u
* VBC: 2.4 pF holds the cascode gates against the cd steps coupled through their Cgd.
xcbc VBC VSS cap_cmim w=40u l=40u
* VSWL: 6 pF: a full-scale step dumps about 0.9 pC of switch gate charge, a 0.15 V bump that decays
* in about 5 ns (settle bench); at ss, -40 C the off switches still sit 0.6 V below their threshold.
xcsw VSWL VSS cap_cmim w=63u l=63u
* Wire loads inside the block (about 100 um of routing each).
cw_sr sr VSS 10f
cw_pd1 pd1 VSS 10f
cw_xb xb VSS 5f
.ends bias
