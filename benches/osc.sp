Bucket-Pair osc bench: one half cell measured through the mux by the ring oscillator
.param vdd=1.2
.param irefv=125u
.include ../ip/unit_array.spice
.include ../ip/cell_sw.spice
.include ../ip/sw_driver.spice
.include ../ip/bias.spice
.include ../ip/meas_mux.spice
.include ../ip/ring_osc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY, REFERENCE AND LOADS
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF {irefv}
rref VDD IREF 1meg
rlp VDD IOUTP 50
clp IOUTP VDD 1p
rln VDD IOUTN 50
cln IOUTN VDD 1p

xbias VDD VSS IREF VBN VBC VSWL bias
xarray VSS VBN s_h0 s_h1 s_h2 s_h3 s_h4 s_h5 s_h6 s_h7 s_h8 s_h9 s_h10 s_h11 s_h12 s_h13 s_b4 s_b3 s_b2 s_b1 s_b0 unit_array

* MEASURED CELL
* Its driver steers to IOUTP until DIS_0 rises with MUXEN_0 and OSCEN, as in the logic's sequence.
* CLK is held low, so the latch is transparent; DIS acts after the latch in any case.
xsw_h0 VSS s_h0 VBC gp_h0 gn_h0 IOUTP IOUTN cd_0 cell_sw n=16
xdrv_h0 VDD VSS VSWL CLK D_0 DIS_0 gp_h0 gn_h0 sw_driver n=16
rclk CLK VSS 50
rd0 VDD D_0 1k

* OTHER CELLS
* Gates tied through 1 kOhm, half of them to each side; their cd nodes load the mux's off taps.
xsw_h1 VSS s_h1 VBC gp_h1 gn_h1 IOUTP IOUTN cd_1 cell_sw n=16
rgp_h1 VDD gp_h1 1k
rgn_h1 VSWL gn_h1 1k
xsw_h2 VSS s_h2 VBC gp_h2 gn_h2 IOUTP IOUTN cd_2 cell_sw n=16
rgp_h2 VSWL gp_h2 1k
rgn_h2 VDD gn_h2 1k
xsw_h3 VSS s_h3 VBC gp_h3 gn_h3 IOUTP IOUTN cd_3 cell_sw n=16
rgp_h3 VDD gp_h3 1k
rgn_h3 VSWL gn_h3 1k
xsw_h4 VSS s_h4 VBC gp_h4 gn_h4 IOUTP IOUTN cd_4 cell_sw n=16
rgp_h4 VSWL gp_h4 1k
rgn_h4 VDD gn_h4 1k
xsw_h5 VSS s_h5 VBC gp_h5 gn_h5 IOUTP IOUTN cd_5 cell_sw n=16
rgp_h5 VDD gp_h5 1k
rgn_h5 VSWL gn_h5 1k
xsw_h6 VSS s_h6 VBC gp_h6 gn_h6 IOUTP IOUTN cd_6 cell_sw n=16
rgp_h6 VSWL gp_h6 1k
rgn_h6 VDD gn_h6 1k
xsw_h7 VSS s_h7 VBC gp_h7 gn_h7 IOUTP IOUTN cd_7 cell_sw n=16
rgp_h7 VDD gp_h7 1k
rgn_h7 VSWL gn_h7 1k
xsw_h8 VSS s_h8 VBC gp_h8 gn_h8 IOUTP IOUTN cd_8 cell_sw n=16
rgp_h8 VSWL gp_h8 1k
rgn_h8 VDD gn_h8 1k
xsw_h9 VSS s_h9 VBC gp_h9 gn_h9 IOUTP IOUTN cd_9 cell_sw n=16
rgp_h9 VDD gp_h9 1k
rgn_h9 VSWL gn_h9 1k
xsw_h10 VSS s_h10 VBC gp_h10 gn_h10 IOUTP IOUTN cd_10 cell_sw n=16
rgp_h10 VSWL gp_h10 1k
rgn_h10 VDD gn_h10 1k
xsw_h11 VSS s_h11 VBC gp_h11 gn_h11 IOUTP IOUTN cd_11 cell_sw n=16
rgp_h11 VDD gp_h11 1k
rgn_h11 VSWL gn_h11 1k
xsw_h12 VSS s_h12 VBC gp_h12 gn_h12 IOUTP IOUTN cd_12 cell_sw n=16
rgp_h12 VSWL gp_h12 1k
rgn_h12 VDD gn_h12 1k
xsw_h13 VSS s_h13 VBC gp_h13 gn_h13 IOUTP IOUTN cd_13 cell_sw n=16
rgp_h13 VDD gp_h13 1k
rgn_h13 VSWL gn_h13 1k
xsw_b0 VSS s_b0 VBC gp_b0 gn_b0 IOUTP IOUTN cd_b0 cell_sw n=1
rgp_b0 VDD gp_b0 1k
rgn_b0 VSWL gn_b0 1k
xsw_b1 VSS s_b1 VBC gp_b1 gn_b1 IOUTP IOUTN cd_b1 cell_sw n=2
rgp_b1 VSWL gp_b1 1k
rgn_b1 VDD gn_b1 1k
xsw_b2 VSS s_b2 VBC gp_b2 gn_b2 IOUTP IOUTN cd_b2 cell_sw n=4
rgp_b2 VDD gp_b2 1k
rgn_b2 VSWL gn_b2 1k
xsw_b3 VSS s_b3 VBC gp_b3 gn_b3 IOUTP IOUTN cd_b3 cell_sw n=8
rgp_b3 VSWL gp_b3 1k
rgn_b3 VDD gn_b3 1k
xsw_b4 VSS s_b4 VBC gp_b4 gn_b4 IOUTP IOUTN cd_b4 cell_sw n=16
rgp_b4 VDD gp_b4 1k
rgn_b4 VSWL gn_b4 1k

* MEASUREMENT
xmux cd_0 cd_1 cd_2 cd_3 cd_4 cd_5 cd_6 cd_7 cd_8 cd_9 cd_10 cd_11 cd_12 cd_13 MUXEN_0 MUXEN_1
+ MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9 MUXEN_10 MUXEN_11 MUXEN_12
+ MUXEN_13 MEAS VSS meas_mux
xring VDD VSS MEAS OSCEN OSC ring_osc
xbosc losc OSC VDD VSS sg13g2_buf_1

* LOGIC OUTPUTS
* 200 ohm and 100 ps edges; DIS_0, MUXEN_0 and OSCEN rise together at 20 ns.
vsel s_sel 0 PWL(0 0 20n 0 20.1n {vdd})
rdis0 s_sel DIS_0 200
rmx0 s_sel MUXEN_0 200
rosc s_sel OSCEN 200
rmx1 MUXEN_1 VSS 200
rmx2 MUXEN_2 VSS 200
rmx3 MUXEN_3 VSS 200
rmx4 MUXEN_4 VSS 200
rmx5 MUXEN_5 VSS 200
rmx6 MUXEN_6 VSS 200
rmx7 MUXEN_7 VSS 200
rmx8 MUXEN_8 VSS 200
rmx9 MUXEN_9 VSS 200
rmx10 MUXEN_10 VSS 200
rmx11 MUXEN_11 VSS 200
rmx12 MUXEN_12 VSS 200
rmx13 MUXEN_13 VSS 200

* WIRE LOADS
* As in the DAC core: cascode drains to the mux, bias lines, the ring's output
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
cw_ioutp IOUTP VSS 40f
cw_ioutn IOUTN VSS 40f
cw_vbn VBN VSS 60f
cw_vbc VBC VSS 60f
cw_vswl VSWL VSS 60f
cw_meas MEAS VSS 10f
cw_osc OSC VSS 10f

.save v(OSC) v(MUXEN_0) v(IREF) v(MEAS) v(cd_0) v(s_h0)
.control
set wr_singlescale
set wr_vecnames
* 1 us holds the wait, the dropped period, the probe and 16 periods for a ring down to 27 MHz.
tran 0.1n 1u 0 0.1n
wrdata osc_nominal.dat v(OSC) v(MUXEN_0) v(IREF) v(MEAS) v(cd_0) v(s_h0)
* The same sequence with IREF 1 % higher gives the count's sensitivity to the cell's current.
alterparam irefv=126.25u
reset
tran 0.1n 1u 0 0.1n
wrdata osc_raised.dat v(OSC) v(MUXEN_0) v(IREF)
rusage all
.endc
.end
