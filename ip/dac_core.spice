.subckt dac_core VDD VSS IREF CLK D_0 D_1 D_2 D_3 D_4 D_5 D_6 D_7 D_8 D_9 D_10 D_11 D_12 D_13 D_14
+ D_15 D_16 D_17 D_18 DIS_0 DIS_1 DIS_2 DIS_3 DIS_4 DIS_5 DIS_6 DIS_7 DIS_8 DIS_9 DIS_10 DIS_11
+ DIS_12 DIS_13 MUXEN_0 MUXEN_1 MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9
+ MUXEN_10 MUXEN_11 MUXEN_12 MUXEN_13 OSCEN OSC IOUTP IOUTN

* BIAS
xbias VDD VSS IREF VBN VBC VSWL bias


* UNIT SOURCES
xarray VSS VBN s_h0 s_h1 s_h2 s_h3 s_h4 s_h5 s_h6 s_h7 s_h8 s_h9 s_h10 s_h11 s_h12 s_h13 s_b4 s_b3 s_b2 s_b1 s_b0 unit_array


* CASCODES AND SWITCHES
xsw_h0 VSS s_h0 VBC gp_h0 gn_h0 IOUTP IOUTN cd_0 cell_sw n=16
xsw_h1 VSS s_h1 VBC gp_h1 gn_h1 IOUTP IOUTN cd_1 cell_sw n=16
xsw_h2 VSS s_h2 VBC gp_h2 gn_h2 IOUTP IOUTN cd_2 cell_sw n=16
xsw_h3 VSS s_h3 VBC gp_h3 gn_h3 IOUTP IOUTN cd_3 cell_sw n=16
xsw_h4 VSS s_h4 VBC gp_h4 gn_h4 IOUTP IOUTN cd_4 cell_sw n=16
xsw_h5 VSS s_h5 VBC gp_h5 gn_h5 IOUTP IOUTN cd_5 cell_sw n=16
xsw_h6 VSS s_h6 VBC gp_h6 gn_h6 IOUTP IOUTN cd_6 cell_sw n=16
xsw_h7 VSS s_h7 VBC gp_h7 gn_h7 IOUTP IOUTN cd_7 cell_sw n=16
xsw_h8 VSS s_h8 VBC gp_h8 gn_h8 IOUTP IOUTN cd_8 cell_sw n=16
xsw_h9 VSS s_h9 VBC gp_h9 gn_h9 IOUTP IOUTN cd_9 cell_sw n=16
xsw_h10 VSS s_h10 VBC gp_h10 gn_h10 IOUTP IOUTN cd_10 cell_sw n=16
xsw_h11 VSS s_h11 VBC gp_h11 gn_h11 IOUTP IOUTN cd_11 cell_sw n=16
xsw_h12 VSS s_h12 VBC gp_h12 gn_h12 IOUTP IOUTN cd_12 cell_sw n=16
xsw_h13 VSS s_h13 VBC gp_h13 gn_h13 IOUTP IOUTN cd_13 cell_sw n=16
xsw_b0 VSS s_b0 VBC gp_b0 gn_b0 IOUTP IOUTN cd_b0 cell_sw n=1
xsw_b1 VSS s_b1 VBC gp_b1 gn_b1 IOUTP IOUTN cd_b1 cell_sw n=2
xsw_b2 VSS s_b2 VBC gp_b2 gn_b2 IOUTP IOUTN cd_b2 cell_sw n=4
xsw_b3 VSS s_b3 VBC gp_b3 gn_b3 IOUTP IOUTN cd_b3 cell_sw n=8
xsw_b4 VSS s_b4 VBC gp_b4 gn_b4 IOUTP IOUTN cd_b4 cell_sw n=16


* DRIVERS
* The binary cells have no DIS
xdrv_h0 VDD VSS VSWL CLK D_0 DIS_0 gp_h0 gn_h0 sw_driver n=16
xdrv_h1 VDD VSS VSWL CLK D_1 DIS_1 gp_h1 gn_h1 sw_driver n=16
xdrv_h2 VDD VSS VSWL CLK D_2 DIS_2 gp_h2 gn_h2 sw_driver n=16
xdrv_h3 VDD VSS VSWL CLK D_3 DIS_3 gp_h3 gn_h3 sw_driver n=16
xdrv_h4 VDD VSS VSWL CLK D_4 DIS_4 gp_h4 gn_h4 sw_driver n=16
xdrv_h5 VDD VSS VSWL CLK D_5 DIS_5 gp_h5 gn_h5 sw_driver n=16
xdrv_h6 VDD VSS VSWL CLK D_6 DIS_6 gp_h6 gn_h6 sw_driver n=16
xdrv_h7 VDD VSS VSWL CLK D_7 DIS_7 gp_h7 gn_h7 sw_driver n=16
xdrv_h8 VDD VSS VSWL CLK D_8 DIS_8 gp_h8 gn_h8 sw_driver n=16
xdrv_h9 VDD VSS VSWL CLK D_9 DIS_9 gp_h9 gn_h9 sw_driver n=16
xdrv_h10 VDD VSS VSWL CLK D_10 DIS_10 gp_h10 gn_h10 sw_driver n=16
xdrv_h11 VDD VSS VSWL CLK D_11 DIS_11 gp_h11 gn_h11 sw_driver n=16
xdrv_h12 VDD VSS VSWL CLK D_12 DIS_12 gp_h12 gn_h12 sw_driver n=16
xdrv_h13 VDD VSS VSWL CLK D_13 DIS_13 gp_h13 gn_h13 sw_driver n=16
xdrv_b0 VDD VSS VSWL CLK D_14 VSS gp_b0 gn_b0 sw_driver n=1
xdrv_b1 VDD VSS VSWL CLK D_15 VSS gp_b1 gn_b1 sw_driver n=2
xdrv_b2 VDD VSS VSWL CLK D_16 VSS gp_b2 gn_b2 sw_driver n=4
xdrv_b3 VDD VSS VSWL CLK D_17 VSS gp_b3 gn_b3 sw_driver n=8
xdrv_b4 VDD VSS VSWL CLK D_18 VSS gp_b4 gn_b4 sw_driver n=16


* MEASUREMENT
xmux cd_0 cd_1 cd_2 cd_3 cd_4 cd_5 cd_6 cd_7 cd_8 cd_9 cd_10 cd_11 cd_12 cd_13 MUXEN_0 MUXEN_1 MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9 MUXEN_10 MUXEN_11 MUXEN_12 MUXEN_13 MEAS VSS meas_mux
xring VDD VSS MEAS OSCEN OSC ring_osc


* WIRE LOADS
* At about 0.2 fF/um of Metal2 and Metal3. Cascode drains to the mux, about 100 um
cw_cd_0 cd_0 VSS 20f
cw_cd_1 cd_1 VSS 20f
cw_cd_2 cd_2 VSS 20f
cw_cd_3 cd_3 VSS 20f
cw_cd_4 cd_4 VSS 20f
cw_cd_5 cd_5 VSS 20f
cw_cd_6 cd_6 VSS 20f
cw_cd_7 cd_7 VSS 20f
cw_cd_8 cd_8 VSS 20f
cw_cd_9 cd_9 VSS 20f
cw_cd_10 cd_10 VSS 20f
cw_cd_11 cd_11 VSS 20f
cw_cd_12 cd_12 VSS 20f
cw_cd_13 cd_13 VSS 20f
* Driver outputs to switch gates, about 30 um
cw_gp_h0 gp_h0 VSS 6f
cw_gn_h0 gn_h0 VSS 6f
cw_gp_h1 gp_h1 VSS 6f
cw_gn_h1 gn_h1 VSS 6f
cw_gp_h2 gp_h2 VSS 6f
cw_gn_h2 gn_h2 VSS 6f
cw_gp_h3 gp_h3 VSS 6f
cw_gn_h3 gn_h3 VSS 6f
cw_gp_h4 gp_h4 VSS 6f
cw_gn_h4 gn_h4 VSS 6f
cw_gp_h5 gp_h5 VSS 6f
cw_gn_h5 gn_h5 VSS 6f
cw_gp_h6 gp_h6 VSS 6f
cw_gn_h6 gn_h6 VSS 6f
cw_gp_h7 gp_h7 VSS 6f
cw_gn_h7 gn_h7 VSS 6f
cw_gp_h8 gp_h8 VSS 6f
cw_gn_h8 gn_h8 VSS 6f
cw_gp_h9 gp_h9 VSS 6f
cw_gn_h9 gn_h9 VSS 6f
cw_gp_h10 gp_h10 VSS 6f
cw_gn_h10 gn_h10 VSS 6f
cw_gp_h11 gp_h11 VSS 6f
cw_gn_h11 gn_h11 VSS 6f
cw_gp_h12 gp_h12 VSS 6f
cw_gn_h12 gn_h12 VSS 6f
cw_gp_h13 gp_h13 VSS 6f
cw_gn_h13 gn_h13 VSS 6f
cw_gp_b0 gp_b0 VSS 6f
cw_gn_b0 gn_b0 VSS 6f
cw_gp_b1 gp_b1 VSS 6f
cw_gn_b1 gn_b1 VSS 6f
cw_gp_b2 gp_b2 VSS 6f
cw_gn_b2 gn_b2 VSS 6f
cw_gp_b3 gp_b3 VSS 6f
cw_gn_b3 gn_b3 VSS 6f
cw_gp_b4 gp_b4 VSS 6f
cw_gn_b4 gn_b4 VSS 6f
* Output trunks to the pads, about 200 um
cw_ioutp IOUTP VSS 40f
cw_ioutn IOUTN VSS 40f
* Clock spine along the driver row, about 250 um
cw_clk CLK VSS 50f
* Bias lines, about 300 um
cw_vbn VBN VSS 60f
cw_vbc VBC VSS 60f
cw_vswl VSWL VSS 60f
* Mux output to the ring, about 50 um
cw_meas MEAS VSS 10f
* Ring output to the logic's input buffer, about 50 um
cw_osc OSC VSS 10f
.ends dac_core
