* ring_osc: Bucket-Pair's measurement oscillator, a current-starved 5-stage ring run by the selected
* half cell's current.
*
*   MEAS   the selected half cell's current (250 uA, through the measurement mux) flows out of a PMOS
*          diode from VDD; MEAS is that diode's gate and drain.
*   OSCEN  1 runs the ring. 0 stops it in a defined state (every stage node c1..c5 held high) with
*          every branch cut off, and pulls MEAS to VDD, so MEAS never floats and a cell's cd, were a
*          mux tap on, would see no more than VDD.
*   OSC    full-swing output (the restored node y3 through two logic inverters); drives a logic input.
*
* Each stage is an inverter starved on both edges (a PMOS mirror of the diode at 1/8 of its width
* from VDD, an NMOS mirror from VSS, both passing Is = I(MEAS)/8, about 31 uA) that ramps a MIM load C
* at Is/C, and an unstarved inverter that restores the ramp to a sharp edge at its switching point
* Vm. The sharp edge turns the next starved stage fully on at once, so each stage's delay is
* C*Vm/Is (rising) or C*(VDD - Vm)/Is (falling), and the period is
*     T = 5*C*VDD/Is  (f about 40 MHz at 250 uA, typical; 33.6 to 48.2 MHz in the osc bench over the
*     corners and the crossings of supply and capacitor corner),
* inversely proportional to the cell's current: the threshold is the restoring inverter's, which does
* not move with Is. T follows VDD and the MIM's corner; the logic's probe of the first cell sets the
* window's length in periods for each run (the plan, section 4; design review R2).
* Count-versus-current sensitivity S = -(dT/T)/(dI/I), from the osc bench: 0.87 typical, 0.80 at ss,
* -40 C, 1.08 V, 0.75 at ss, 85 C, 1.08 V, 0.92 at ff, 85 C, 1.32 V, 0.82 at ff, 85 C, 1.08 V; the
* ring alone with an ideal current into MEAS gives the same (0.745 at ss, 85 C). It falls short of
* the plan's 0.9 (section 5). What it loses to 1, from runs of the ring alone:
*   - the mirrors: in this kit a mirror passes only about 0.96 of a relative change (the diode's own
*     output conductance, gds/gm about 0.04 in the NMOS), and the starved devices' drains move with
*     Is (the switching device above them is a source follower); the NMOS path has two mirrors. The
*     NMOS mirror at 2 um / 2 um (strong inversion, long) loses least of the sizes tried.
*   - the restoring inverter's lag behind a slow ramp, which grows as the ramp slows; a minimum
*     inverter gave S = 0.80, 4 um / 8 um gives 0.86 (same mirrors), 8 um / 16 um no more.
* At N = 850 the count step is 1/(N*S), 0.13 to 0.16 %, against the 0.25 % of row 4.
* Five starved stages and five restoring inverters make ten inversions; the inverter y5 -> y5b makes
* the ring's count of inversions odd.
* Supply running: about 31 uA in the NMOS bias branch, 5*C*VDD*f (about 25 uA) of ramp charge and the
* restoring inverters' short-circuit current during each ramp. With OSCEN = 0 no branch conducts: the
* mirrors' gates sit at VDD and VSS, the stage nodes at VDD; leakage 3.7 nA typical, 0.18 uA at ff,
* 85 C, 1.32 V (a 2 us transient of the block with the mux, all taps off).
* Junctions: single finger as = ad = W*0.34u, ps = pd = 2*(W + 0.34u); multi-finger devices with
* shared diffusions as = ad = W*0.19u + w_finger*0.15u, ps = pd = W + (ng+1)*0.38u.
.subckt ring_osc VDD VSS MEAS OSCEN OSC
* --- input: PMOS diode taking the cell's current ---
* 96 um / 0.3 um (16 fingers of 6 um): Vsg 0.573 V at 250 uA at ss, -40 C, 1.08 V (<= 0.58 V, design
* review R10), 0.505 V typical, 0.427 V at ff, 85 C, 1.32 V. Wider would raise MEAS and starve the
* mux's NMOS of gate drive. L = 0.3 um, not 0.13 um, for a steady 1:8 mirror.
xmd MEAS MEAS VDD VDD sg13_lv_pmos w=96u l=0.3u ng=16 as=19.14p ad=19.14p ps=102.5u pd=102.5u
* OSCEN = 0: pulls MEAS to VDD, which turns off the diode and every PMOS mirror. Small: it only
* holds leakage, and is off while the ring runs.
xmpu MEAS OSCEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- NMOS starving bias: a 1:8 PMOS mirror (same device as a starving PMOS) into an NMOS diode ---
xmpf ng MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
* NMOS diode 2 um / 2 um: Vgs about 0.66 V at 31 uA, typical; the long device keeps the mirror's
* loss of sensitivity lowest (0.97 against 0.95 for 6 um / 0.5 um), and its starving copies stay
* saturated with their drains near 0.45 V.
xmnd ng ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* OSCEN = 0: holds ng at VSS (its feed above is off then).
xmnoff ng oscb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- oscb = not OSCEN (logic inverter) ---
xmion oscb OSCEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmiop oscb OSCEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
*
* --- five stages; stage k: starved inverter y(k-1) -> c(k) with its MIM, restoring inverter c(k) -> y(k) ---
* Starving PMOS xsp: 12 um / 0.3 um, 1/8 of the diode with the same fingers. Starving NMOS xsn:
* 2 um / 2 um, 1:1 with the NMOS diode. Switching devices xip 2 um, xin 1 um, L = 0.13 um: driven
* rail to rail by the previous stage's restoring inverter; each sits above its starving device as a
* cascode, so the starving device's drain stays near 0.45 V (NMOS) or VDD - 0.5 V (PMOS).
* Load xc: MIM 8 um x 8 um = 96 fF (1.5 fF/um^2); with the restoring inverter's gate (about 20 fF),
* junctions and wire, T = 5*C*VDD/Is = 25 ns at 31 uA and 1.2 V (39.8 MHz in the osc bench, typical).
* Restoring inverter xrn/xrp: 4 um / 8 um, L = 0.13 um, for a short lag behind the ramp (see S above);
* its short-circuit current flows for about 1 ns a ramp.
* Stop switch xr: holds c(k) at VDD while OSCEN = 0; minimum size, it only holds leakage.
* With every c high, every y is low and y5b high: consistent in every stage but the first, whose
* NMOS path is off with ng at VSS. On OSCEN rising, stage 1 discharges c1 first.
* stage 1 (input y5b)
xsp1 p1 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip1 c1 y5b p1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 c1 y5b n1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 n1 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1 c1 VSS cap_cmim w=8u l=8u
xrn1 y1 c1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp1 y1 c1 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr1 c1 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 2
xsp2 p2 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip2 c2 y1 p2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 c2 y1 n2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 n2 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 c2 VSS cap_cmim w=8u l=8u
xrn2 y2 c2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp2 y2 c2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr2 c2 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 3
xsp3 p3 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip3 c3 y2 p3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin3 c3 y2 n3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn3 n3 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3 c3 VSS cap_cmim w=8u l=8u
xrn3 y3 c3 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp3 y3 c3 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr3 c3 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 4
xsp4 p4 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip4 c4 y3 p4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin4 c4 y3 n4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn4 n4 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 c4 VSS cap_cmim w=8u l=8u
xrn4 y4 c4 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp4 y4 c4 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr4 c4 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 5, with the extra inverter y5 -> y5b that closes the ring
xsp5 p5 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip5 c5 y4 p5 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin5 c5 y4 n5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn5 n5 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc5 c5 VSS cap_cmim w=8u l=8u
xrn5 y5 c5 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp5 y5 c5 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr5 c5 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmxn y5b y5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmxp y5b y5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
*
* --- output buffer: y3 (sharp edges already) through two inverters; the second drives a logic
* input and its wire ---
xmb1n ob y3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb1p ob y3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmb2n OSC ob VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmb2p OSC ob VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
*
* --- wire loads inside the block ---
* Mirror gate lines from the diodes along the five stages, about 80 um each.
cw_mg MEAS VSS 16f
cw_ng ng VSS 16f
* Stage nodes beside their MIM loads, about 20 um each; restored nodes about 10 um.
cw_c1 c1 VSS 4f
cw_c2 c2 VSS 4f
cw_c3 c3 VSS 4f
cw_c4 c4 VSS 4f
cw_c5 c5 VSS 4f
cw_y1 y1 VSS 2f
cw_y2 y2 VSS 2f
cw_y3 y3 VSS 2f
cw_y4 y4 VSS 2f
cw_y5 y5b VSS 2f
cw_ob ob VSS 2f
.ends ring_osc
