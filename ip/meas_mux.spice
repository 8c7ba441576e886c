.subckt meas_mux cd_0 cd_1 cd_2 cd_3 cd_4 cd_5 cd_6 cd_7 cd_8 cd_9 cd_10 cd_11 cd_12 cd_13
+ MUXEN_0 MUXEN_1 MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9 MUXEN_10
+ MUXEN_11 MUXEN_12 MUXEN_13 MEAS VSS
* SWITCHES
* 40 um / 0.3 um in 8 fingers: 39 mV at 250 uA at ss_cold. At 0.13 um the higher threshold costs
* more than the length saves (10 to 30 um dropped 175 to 101 mV).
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
* WIRE LOADS
* MEAS bus about 100 um, gate lines about 10 um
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
