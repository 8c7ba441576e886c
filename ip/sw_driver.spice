.subckt sw_driver VDD VSS VSWL CLK D DIS GP GN n=16
* LOCAL CLOCK
xmckn_n ckn CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmckn_p ckn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmckp_n ckp ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmckp_p ckp ckn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* D COMPLEMENT
xmdb_n db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdb_p db D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* LATCH
* Equal gates for D and its complement, so a and b move together
xmta_n D ckn a VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmta_p D ckp a VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmtb_n db ckn b VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmtb_p db ckp b VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* Keepers at minimum strength, so the input gates win at the falling edge
xmka_p1 k1 b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmka_p2 a ckn k1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmka_n2 a ckp k2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmka_n1 k2 b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_p1 k3 a VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_p2 b ckn k3 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_n2 b ckp k4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkb_n1 k4 a VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DISABLE
xmid_n disb DIS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_p disb DIS VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Series NMOS wide for a fast fall
xmnp_p1 xp a VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnp_p2 xp disb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnp_n1 xp a k7 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnp_n2 k7 disb VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnn_p1 xn b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnn_p2 xn disb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnn_n1 xn b k8 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnn_n2 k8 disb VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* OUTPUT STAGE
* Sized with n for the switch's gate charge; the NMOS to VSWL has the smaller overdrive
xmop_p GP xp VDD VDD sg13_lv_pmos w={0.4u+n*0.4u} l=0.13u as={(0.4u+n*0.4u)*0.34u} ad={(0.4u+n*0.4u)*0.34u} ps={2*((0.4u+n*0.4u)+0.34u)} pd={2*((0.4u+n*0.4u)+0.34u)}
xmop_n GP xp VSWL VSS sg13_lv_nmos w={0.2u+n*0.5u} l=0.13u as={(0.2u+n*0.5u)*0.34u} ad={(0.2u+n*0.5u)*0.34u} ps={2*((0.2u+n*0.5u)+0.34u)} pd={2*((0.2u+n*0.5u)+0.34u)}
xmon_p GN xn VDD VDD sg13_lv_pmos w={0.4u+n*0.4u} l=0.13u as={(0.4u+n*0.4u)*0.34u} ad={(0.4u+n*0.4u)*0.34u} ps={2*((0.4u+n*0.4u)+0.34u)} pd={2*((0.4u+n*0.4u)+0.34u)}
xmon_n GN xn VSWL VSS sg13_lv_nmos w={0.2u+n*0.5u} l=0.13u as={(0.2u+n*0.5u)*0.34u} ad={(0.2u+n*0.5u)*0.34u} ps={2*((0.2u+n*0.5u)+0.34u)} pd={2*((0.2u+n*0.5u)+0.34u)}

* WIRE LOADS
cw_a a VSS 1f
cw_b b VSS 1f
cw_ck ckn VSS 2f
cw_ckp ckp VSS 2f
.ends sw_driver
