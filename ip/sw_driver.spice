* sw_driver: latched low-swing driver of one Bucket-Pair cell's switch pair.
*
* One latch, transparent while CLK is low and holding while CLK is high. The logic launches D on the
* rising CLK edge and D settles within the high half period (the flow holds it to the falling edge,
* design review R9), so the latch opens at the falling edge onto data that is already still: all 19
* drivers switch on that edge together, and they hold through the rising edge while the logic changes
* D. With CLK held low the latch is transparent, so a static code sweep needs no clock.
* True and complement are latched side by side (D into a, not-D into b, through equal transmission
* gates), so GP and GN leave on the same edge through equal paths. Two NAND gates add DIS, and an
* output stage from VSWL to VDD drives the switch gates:
*   GP = VDD when D = 1 (cell current to IOUTP), GN = VDD when D = 0; the other gate at VSWL.
*   DIS = 1: both at VSWL, the cell steers to neither side (half cell being measured).
* The low level VSWL (0.14 to 0.29 V over the corners, from the bias block) keeps the off switch well
* below its threshold while the gate swings less than rail to rail, so it couples less charge into cd
* and the outputs, and the switch turns on sooner.
* High crossing point: the output stage's PMOS pulls up from a full VDD of Vsg while the NMOS pulls
* down to VSWL with body effect, so the rising gate passes the falling one above mid-swing and cd is
* never left without a conducting switch.
* Output stage sized with n (units of the cell): W = 0.4 um + n*0.4 um (PMOS), 0.2 um + n*0.5 um
* (NMOS), for the switch's real gate charge (6 um a unit, ip/cell_sw.spice); the NMOS carries the
* larger share since its overdrive to VSWL is the smaller one. A first cut at 0.12 um and 0.04 um a
* unit left the falling gate 3 ns long at ss, -40 C.
* Defined state: while CLK is low, a and b follow D; while CLK is high the cross-coupled keepers hold
* them as complements. Whatever the operating point leaves in a and b is overwritten in the first low
* half period of the clock; benches run the clock for some periods before they measure.
* Logic devices: L = 0.13 um, NMOS 0.3 um, PMOS 0.6 um unless stated; keepers minimum-strength.
* Junctions: single finger, as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).
.subckt sw_driver VDD VSS VSWL CLK D DIS GP GN n=16
* --- local clock: ckn = not CLK, ckp = CLK (both phases for the transmission gates and keepers) ---
xmckn_n ckn CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmckn_p ckn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmckp_n ckp ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmckp_p ckp ckn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- complement of D, settled before the latch opens (D is still from the rising edge on) ---
xmdb_n db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdb_p db D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- input transmission gates, on while CLK is low: D into a, db into b (equal, so a and b move together) ---
xmta_n D ckn a VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmta_p D ckp a VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmtb_n db ckn b VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmtb_p db ckp b VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* --- keepers: cross-coupled clocked inverters, on while CLK is high (minimum strength, so the gates
* above win at the falling edge without a fight) ---
xmka_p1 k1 b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmka_p2 a ckn k1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmka_n2 a ckp k2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmka_n1 k2 b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_p1 k3 a VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_p2 b ckn k3 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_n2 b ckp k4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_n1 k4 a VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- disable: disb = not DIS ---
xmid_n disb DIS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_p disb DIS VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- gating: xp = not (a and disb), xn = not (b and disb); series NMOS wide for a fast fall ---
xmnp_p1 xp a VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnp_p2 xp disb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnp_n1 xp a k7 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnp_n2 k7 disb VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnn_p1 xn b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnn_p2 xn disb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnn_n1 xn b k8 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnn_n2 k8 disb VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* --- output stage: VSWL to VDD (sizes: see the header) ---
xmop_p GP xp VDD VDD sg13_lv_pmos w={0.4u+n*0.4u} l=0.13u as={(0.4u+n*0.4u)*0.34u} ad={(0.4u+n*0.4u)*0.34u} ps={2*((0.4u+n*0.4u)+0.34u)} pd={2*((0.4u+n*0.4u)+0.34u)}
xmop_n GP xp VSWL VSS sg13_lv_nmos w={0.2u+n*0.5u} l=0.13u as={(0.2u+n*0.5u)*0.34u} ad={(0.2u+n*0.5u)*0.34u} ps={2*((0.2u+n*0.5u)+0.34u)} pd={2*((0.2u+n*0.5u)+0.34u)}
xmon_p GN xn VDD VDD sg13_lv_pmos w={0.4u+n*0.4u} l=0.13u as={(0.4u+n*0.4u)*0.34u} ad={(0.4u+n*0.4u)*0.34u} ps={2*((0.4u+n*0.4u)+0.34u)} pd={2*((0.4u+n*0.4u)+0.34u)}
xmon_n GN xn VSWL VSS sg13_lv_nmos w={0.2u+n*0.5u} l=0.13u as={(0.2u+n*0.5u)*0.34u} ad={(0.2u+n*0.5u)*0.34u} ps={2*((0.2u+n*0.5u)+0.34u)} pd={2*((0.2u+n*0.5u)+0.34u)}
* Wire loads inside the driver (about 10 um each).
cw_a a VSS 1f
cw_b b VSS 1f
cw_ck ckn VSS 2f
cw_ckp ckp VSS 2f
.ends sw_driver
