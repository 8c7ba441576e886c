* meas_mux: Bucket-Pair's measurement mux: one NMOS pass switch for each half cell, from the cell's
* cascode drain cd_i to the ring oscillator's input MEAS, gate MUXEN_i (logic level, 0 or VDD).
*
* While half cell i is measured, DIS_i holds both of its switches off, so its whole current flows
* through this switch into the ring's PMOS diode; cd_i then sits at MEAS less the switch's drop.
* The switch conducts with its gate at VDD and both terminals near VDD - 0.6 V: it is in saturation
* close to its edge, with a small overdrive, so it is sized on that overdrive, not on a triode
* resistance. L = 0.3 um, not 0.13 um: the short device's higher threshold (the kit's halo implant)
* costs more than its length saves; at equal W/L, 0.3 um passes 6.7 times the current of 0.13 um at
* ss, -40 C (source 0.43 V, drain 0.48 V, gate 1.08 V).
* Size 40 um / 0.3 um (8 fingers of 5 um). Drop at 250 uA in the osc bench: 39 mV at ss, -40 C,
* 1.08 V (the budget is 50 mV: the plan, section 5; design review R10), 48 mV typical, 52 mV at ss,
* 85 C, 1.08 V, 61 mV at ff, 85 C, 1.32 V, where the headroom is larger. With
* L = 0.13 um, widths of 10, 20 and 30 um gave about 175, 125 and 101 mV at ss, -40 C.
* Off (MUXEN_j = 0) with both terminals at 0.5 V or more, Vgs is below -0.5 V: the 14 off switches
* leak 1.3 nA from MEAS at 0.89 V at ff, 85 C, 1.32 V (an operating point with the block alone), mostly
* junction leakage: 5e-6 of a cell, against the 1e-4 allowed. It is the same for every measured
* cell, so it cancels in the sort (design review, checks found sound).
* Each switch adds about 25 fF (junction and gate overlap) to its cd node.
* Junctions: 8 fingers with shared diffusions: as = ad = W*0.19u + 5u*0.15u = 8.35p,
* ps = pd = W + 9*0.38u = 43.42u.
.subckt meas_mux cd_0 cd_1 cd_2 cd_3 cd_4 cd_5 cd_6 cd_7 cd_8 cd_9 cd_10 cd_11 cd_12 cd_13
+ MUXEN_0 MUXEN_1 MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9 MUXEN_10
+ MUXEN_11 MUXEN_12 MUXEN_13 MEAS VSS
xsw0 MEAS MUXEN_0 cd_0 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw1 MEAS MUXEN_1 cd_1 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw2 MEAS MUXEN_2 cd_2 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw3 MEAS MUXEN_3 cd_3 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw4 MEAS MUXEN_4 cd_4 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw5 MEAS MUXEN_5 cd_5 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw6 MEAS MUXEN_6 cd_6 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw7 MEAS MUXEN_7 cd_7 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw8 MEAS MUXEN_8 cd_8 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw9 MEAS MUXEN_9 cd_9 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw10 MEAS MUXEN_10 cd_10 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw11 MEAS MUXEN_11 cd_11 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw12 MEAS MUXEN_12 cd_12 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
xsw13 MEAS MUXEN_13 cd_13 VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=8.35p ad=8.35p ps=43.42u pd=43.42u
* Wire loads: the MEAS bus along the 14 switches (about 100 um), and each gate line inside the block
* (about 10 um each).
cw_meas_bus MEAS VSS 20f
cw_muxen_0 MUXEN_0 VSS 2f
cw_muxen_1 MUXEN_1 VSS 2f
cw_muxen_2 MUXEN_2 VSS 2f
cw_muxen_3 MUXEN_3 VSS 2f
cw_muxen_4 MUXEN_4 VSS 2f
cw_muxen_5 MUXEN_5 VSS 2f
cw_muxen_6 MUXEN_6 VSS 2f
cw_muxen_7 MUXEN_7 VSS 2f
cw_muxen_8 MUXEN_8 VSS 2f
cw_muxen_9 MUXEN_9 VSS 2f
cw_muxen_10 MUXEN_10 VSS 2f
cw_muxen_11 MUXEN_11 VSS 2f
cw_muxen_12 MUXEN_12 VSS 2f
cw_muxen_13 MUXEN_13 VSS 2f
.ends meas_mux
