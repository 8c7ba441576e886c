.subckt bias VDD VSS IREF VBN VBC VSWL
* REPLICA
* 8 units as in unit_array, 3 um / 1.4 um, gates on the diode node IREF
xmr1 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr2 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr3 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr4 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr5 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr6 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr7 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr8 sr IREF VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 8 x the cell's cascode of 3 um / 0.3 um a unit, so sr matches every cell's s
xmrc IREF VBC sr VSS sg13_lv_nmos w=24u l=0.3u ng=8 as=5.01p ad=5.01p ps=27.42u pd=27.42u
* VBN low-pass, 2 kOhm with the array's 7.8 pF of gates and the decoupling (about 20 ns). It keeps
* the s nodes' switching, coupled through each unit's Cgd, out of the reference diode.
xrf IREF VBN VSS rppd w=0.5u l=3.6u

* MIRROR REFERENCE
* 2 units, 31.25 uA
xms1 pd1 VBN VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xms2 pd1 VBN VSS VSS sg13_lv_nmos w=3u l=1.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* L = 1 um for matching and output resistance
xmp1 pd1 pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* VBC stack
xmp2 vbc_i pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* VSWL diode, 62.5 uA
xmp3 gsw pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4 gsw pd1 VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBC STACK
* Cascode density for 2 units' current, so its Vgs is a cascode's
xmcb vbc_i vbc_i xb VSS sg13_lv_nmos w=6u l=0.3u ng=2 as=1.59p ad=1.59p ps=7.14u pd=7.14u
* Unit L in triode, its Vds becomes s; W from the operating-point runs (s - Vdsat 72 mV at ss_cold)
xmtb xb vbc_i VSS VSS sg13_lv_nmos w=1.05u l=1.4u as=0.357p ad=0.357p ps=2.78u pd=2.78u
* 500 Ohm, so the decoupling sets the cascodes' gate impedance at high frequency
xrc vbc_i VBC VSS rppd w=0.5u l=0.7u

* VSWL
* The diode's gate sits one 1.6 kOhm drop (about 0.1 V) above VSWL, to leave the drivers' pull-down
* NMOS its overdrive at ss_cold. Wide and in moderate inversion, to sink the drivers' gate charge.
xrsw gsw VSWL VSS rppd w=1u l=6u
xmsw VSWL gsw VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=8.2p ad=8.2p ps=46u pd=46u

* DECOUPLING
* 1.5 pF beside the array's own gate capacitance
xcbn VBN VSS cap_cmim w=32u l=32u
* 2.4 pF against the cd steps coupled through the cascodes' Cgd
xcbc VBC VSS cap_cmim w=40u l=40u
* 6 pF: a full-scale step dumps about 0.9 pC of switch gate charge, a 0.15 V bump
xcsw VSWL VSS cap_cmim w=63u l=63u

* WIRE LOADS
* About 100 um of routing each
cw_sr sr VSS 10f
cw_pd1 pd1 VSS 10f
cw_xb xb VSS 5f
.ends bias
