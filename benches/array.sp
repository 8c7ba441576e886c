Bucket-Pair array bench: each cell's static current, unit array drawn
.param vdd=1.2
.include ../ip/unit_array.spice
.include ../ip/cell_sw.spice
.include ../ip/bias.spice

* SUPPLY, REFERENCE AND LOADS
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 125u
rref VDD IREF 1meg
rlp VDD IOUTP 50
clp IOUTP VDD 1p
rln VDD IOUTN 50
cln IOUTN VDD 1p

xbias VDD VSS IREF VBN VBC VSWL bias
xarray VSS VBN a_h0 a_h1 a_h2 a_h3 a_h4 a_h5 a_h6 a_h7 a_h8 a_h9 a_h10 a_h11 a_h12 a_h13 a_b4 a_b3 a_b2 a_b1 a_b0 unit_array

* CELLS
* Every cell steers to IOUTP (code 255), its gates driven through 1 kOhm. The 0 V source in each cell's
* s line carries that cell's current.
vs_h0 s_h0 a_h0 0
xsw_h0 VSS s_h0 VBC gp_h0 gn_h0 IOUTP IOUTN cd_h0 cell_sw n=16
rgp_h0 VDD gp_h0 1k
rgn_h0 VSWL gn_h0 1k
vs_h1 s_h1 a_h1 0
xsw_h1 VSS s_h1 VBC gp_h1 gn_h1 IOUTP IOUTN cd_h1 cell_sw n=16
rgp_h1 VDD gp_h1 1k
rgn_h1 VSWL gn_h1 1k
vs_h2 s_h2 a_h2 0
xsw_h2 VSS s_h2 VBC gp_h2 gn_h2 IOUTP IOUTN cd_h2 cell_sw n=16
rgp_h2 VDD gp_h2 1k
rgn_h2 VSWL gn_h2 1k
vs_h3 s_h3 a_h3 0
xsw_h3 VSS s_h3 VBC gp_h3 gn_h3 IOUTP IOUTN cd_h3 cell_sw n=16
rgp_h3 VDD gp_h3 1k
rgn_h3 VSWL gn_h3 1k
vs_h4 s_h4 a_h4 0
xsw_h4 VSS s_h4 VBC gp_h4 gn_h4 IOUTP IOUTN cd_h4 cell_sw n=16
rgp_h4 VDD gp_h4 1k
rgn_h4 VSWL gn_h4 1k
vs_h5 s_h5 a_h5 0
xsw_h5 VSS s_h5 VBC gp_h5 gn_h5 IOUTP IOUTN cd_h5 cell_sw n=16
rgp_h5 VDD gp_h5 1k
rgn_h5 VSWL gn_h5 1k
vs_h6 s_h6 a_h6 0
xsw_h6 VSS s_h6 VBC gp_h6 gn_h6 IOUTP IOUTN cd_h6 cell_sw n=16
rgp_h6 VDD gp_h6 1k
rgn_h6 VSWL gn_h6 1k
vs_h7 s_h7 a_h7 0
xsw_h7 VSS s_h7 VBC gp_h7 gn_h7 IOUTP IOUTN cd_h7 cell_sw n=16
rgp_h7 VDD gp_h7 1k
rgn_h7 VSWL gn_h7 1k
vs_h8 s_h8 a_h8 0
xsw_h8 VSS s_h8 VBC gp_h8 gn_h8 IOUTP IOUTN cd_h8 cell_sw n=16
rgp_h8 VDD gp_h8 1k
rgn_h8 VSWL gn_h8 1k
vs_h9 s_h9 a_h9 0
xsw_h9 VSS s_h9 VBC gp_h9 gn_h9 IOUTP IOUTN cd_h9 cell_sw n=16
rgp_h9 VDD gp_h9 1k
rgn_h9 VSWL gn_h9 1k
vs_h10 s_h10 a_h10 0
xsw_h10 VSS s_h10 VBC gp_h10 gn_h10 IOUTP IOUTN cd_h10 cell_sw n=16
rgp_h10 VDD gp_h10 1k
rgn_h10 VSWL gn_h10 1k
vs_h11 s_h11 a_h11 0
xsw_h11 VSS s_h11 VBC gp_h11 gn_h11 IOUTP IOUTN cd_h11 cell_sw n=16
rgp_h11 VDD gp_h11 1k
rgn_h11 VSWL gn_h11 1k
vs_h12 s_h12 a_h12 0
xsw_h12 VSS s_h12 VBC gp_h12 gn_h12 IOUTP IOUTN cd_h12 cell_sw n=16
rgp_h12 VDD gp_h12 1k
rgn_h12 VSWL gn_h12 1k
vs_h13 s_h13 a_h13 0
xsw_h13 VSS s_h13 VBC gp_h13 gn_h13 IOUTP IOUTN cd_h13 cell_sw n=16
rgp_h13 VDD gp_h13 1k
rgn_h13 VSWL gn_h13 1k
vs_b4 s_b4 a_b4 0
xsw_b4 VSS s_b4 VBC gp_b4 gn_b4 IOUTP IOUTN cd_b4 cell_sw n=16
rgp_b4 VDD gp_b4 1k
rgn_b4 VSWL gn_b4 1k
vs_b3 s_b3 a_b3 0
xsw_b3 VSS s_b3 VBC gp_b3 gn_b3 IOUTP IOUTN cd_b3 cell_sw n=8
rgp_b3 VDD gp_b3 1k
rgn_b3 VSWL gn_b3 1k
vs_b2 s_b2 a_b2 0
xsw_b2 VSS s_b2 VBC gp_b2 gn_b2 IOUTP IOUTN cd_b2 cell_sw n=4
rgp_b2 VDD gp_b2 1k
rgn_b2 VSWL gn_b2 1k
vs_b1 s_b1 a_b1 0
xsw_b1 VSS s_b1 VBC gp_b1 gn_b1 IOUTP IOUTN cd_b1 cell_sw n=2
rgp_b1 VDD gp_b1 1k
rgn_b1 VSWL gn_b1 1k
vs_b0 s_b0 a_b0 0
xsw_b0 VSS s_b0 VBC gp_b0 gn_b0 IOUTP IOUTN cd_b0 cell_sw n=1
rgp_b0 VDD gp_b0 1k
rgn_b0 VSWL gn_b0 1k

.control
op
set wr_singlescale
set wr_vecnames
wrdata array.dat i(vs_h0) i(vs_h1) i(vs_h2) i(vs_h3) i(vs_h4) i(vs_h5) i(vs_h6) i(vs_h7) i(vs_h8) i(vs_h9) i(vs_h10) i(vs_h11) i(vs_h12) i(vs_h13) i(vs_b4) i(vs_b3) i(vs_b2) i(vs_b1) i(vs_b0)
.endc
.end
