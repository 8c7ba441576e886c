.subckt ring_osc VDD VSS MEAS OSCEN OSC
* INPUT DIODE
* 96 um / 0.3 um: Vsg 0.573 V at 250 uA at ss_cold. L = 0.3 um for a steady 1:8 mirror.
xmd MEAS MEAS VDD VDD sg13_lv_pmos w=96u l=0.3u ng=16 as=19.14p ad=19.14p ps=102.5u pd=102.5u
* MEAS held at VDD while stopped
xmpu MEAS OSCEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS STARVING BIAS
* 1:8 mirror into a long NMOS diode, which passes 0.97 of a relative change (0.95 at 6 um / 0.5 um)
xmpf ng MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xmnd ng ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnoff ng oscb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OSCEN INVERTER
xmion oscb OSCEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmiop oscb OSCEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* STAGES
* Starving devices at 1/8 of the diode (PMOS) and 1:1 (NMOS), switching devices above them.
* MIM 8 um x 8 um sets about 40 MHz at tt. A minimum restoring inverter lags the slow ramp (S 0.80
* against 0.86 with 4 um / 8 um). The extra inverter y5 -> y5b makes the inversions odd.
xsp1 p1 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip1 c1 y5b p1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 c1 y5b n1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 n1 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1 c1 VSS cap_cmim w=8u l=8u
xrn1 y1 c1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp1 y1 c1 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr1 c1 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xsp2 p2 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip2 c2 y1 p2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 c2 y1 n2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 n2 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 c2 VSS cap_cmim w=8u l=8u
xrn2 y2 c2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp2 y2 c2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr2 c2 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xsp3 p3 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip3 c3 y2 p3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin3 c3 y2 n3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn3 n3 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3 c3 VSS cap_cmim w=8u l=8u
xrn3 y3 c3 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp3 y3 c3 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr3 c3 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xsp4 p4 MEAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=3.18p ad=3.18p ps=13.14u pd=13.14u
xip4 c4 y3 p4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin4 c4 y3 n4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn4 n4 ng VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 c4 VSS cap_cmim w=8u l=8u
xrn4 y4 c4 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp4 y4 c4 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr4 c4 OSCEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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

* OUTPUT BUFFER
xmb1n ob y3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb1p ob y3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmb2n OSC ob VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmb2p OSC ob VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* WIRE LOADS
* Mirror gates about 80 um, stage nodes 20 um, restored nodes 10 um
cw_mg MEAS VSS 16f
cw_ng ng VSS 16f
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
