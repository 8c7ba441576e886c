Bucket-Pair osc bench: one half cell measured through the mux by the ring oscillator
* Row 4 of the specification (section 6): one count step is at most 0.25 % of a half cell's current,
* within 2 us a cell, on transistors (bias, unit array, cell switches, mux, ring). The deck plays what
* the logic does (the plan, section 4): half cell h0 disabled (both switch gates at VSWL), MUXEN_0
* and OSCEN raised together, a wait of 32 clocks (128 ns), one oscillator period dropped, a probe over
* M0 = 8 periods giving c0 = 2*250e6*T8 (half reference periods), M = floor(8*850/c0) clamped to
* 1..127, and the count N = 2*250e6*M*T, with the period T taken over 16 periods from the same edge
* (the window itself is not simulated: the ring holds one frequency through it). A second run at
* IREF x 1.01 over the same edges gives the count-versus-current sensitivity S = -(dT/T)/(dI/I), with dI/I
* taken from the reference current into the IREF pin (the source plus its 1 MOhm): the cells mirror
* that current. c0 is kept unquantised here; the logic counts it in whole half periods.
* Prints: count_step_pct = 100/(N*S); cell_time_us = 0.128 us + (2 + M) periods; f_osc_mhz;
* cd_s_v, the measured cell's cascode drain less its source (the unit's drain) over those periods,
* which must stay above the cascode's Vdsat + about 0.1 V (design review R10); and, beside them,
* sens_s, count_n, periods_m, diode_vsg_v (VDD - MEAS) and mux_drop_v (MEAS - cd_0).
* Every figure comes from a measurement of this run; a measurement that fails stops the deck with an
* error (quit 1), so no stale value is printed.
* The other 18 cells steer their currents to the outputs (odd half cells and b4, b2, b0 to IOUTP,
* the rest to IOUTN) through their own cell_sw, with gates tied through 1 kOhm; their cd nodes load
* the mux's off taps. Wire loads as in the DAC core (cw_*).
* signoff supplies the models, the temperature, .param vdd and the cells; the defaults are for a hand run.
.param vdd=1.2
.param irefv=125u
.include ../ip/unit_array.spice
.include ../ip/cell_sw.spice
.include ../ip/bias.spice
.include ../ip/meas_mux.spice
.include ../ip/ring_osc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply, reference (a current source from VDD with 1 MOhm beside it) and the output loads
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

* Half cell h0, measured: both switch gates at VSWL (DIS), so its current leaves only through cd_0.
xsw_h0 VSS s_h0 VBC gp_h0 gn_h0 IOUTP IOUTN cd_0 cell_sw n=16
rgp_h0 VSWL gp_h0 1k
rgn_h0 VSWL gn_h0 1k
* The other cells, steering to one side: GP or GN at VDD, the other at VSWL, through 1 kOhm.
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

* Measurement: the mux (tap 0 on, the others off) and the ring; OSC drives a kit logic input.
xmux cd_0 cd_1 cd_2 cd_3 cd_4 cd_5 cd_6 cd_7 cd_8 cd_9 cd_10 cd_11 cd_12 cd_13 MUXEN_0 MUXEN_1
+ MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9 MUXEN_10 MUXEN_11 MUXEN_12
+ MUXEN_13 MEAS VSS meas_mux
xring VDD VSS MEAS OSCEN OSC ring_osc
xbosc losc OSC VDD VSS sg13g2_buf_1

* Logic outputs: 200 ohm source, 100 ps edges. MUXEN_0 and OSCEN rise together at 20 ns; the other
* taps stay off.
vmx0 s_mx0 0 PWL(0 0 20n 0 20.1n {vdd})
rmx0 s_mx0 MUXEN_0 200
vosc s_osc 0 PWL(0 0 20n 0 20.1n {vdd})
rosc s_osc OSCEN 200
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

* Wire loads of the DAC core (its estimates, about 0.2 fF/um).
cw_s_h0 s_h0 VSS 30f
cw_s_h1 s_h1 VSS 30f
cw_s_h2 s_h2 VSS 30f
cw_s_h3 s_h3 VSS 30f
cw_s_h4 s_h4 VSS 30f
cw_s_h5 s_h5 VSS 30f
cw_s_h6 s_h6 VSS 30f
cw_s_h7 s_h7 VSS 30f
cw_s_h8 s_h8 VSS 30f
cw_s_h9 s_h9 VSS 30f
cw_s_h10 s_h10 VSS 30f
cw_s_h11 s_h11 VSS 30f
cw_s_h12 s_h12 VSS 30f
cw_s_h13 s_h13 VSS 30f
cw_s_b0 s_b0 VSS 8f
cw_s_b1 s_b1 VSS 10f
cw_s_b2 s_b2 VSS 15f
cw_s_b3 s_b3 VSS 20f
cw_s_b4 s_b4 VSS 30f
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
* OSC to the logic's synchronisers, about 50 um.
cw_osc OSC VSS 10f

.save v(OSC) v(VDD) v(IREF) v(MEAS) v(cd_0) v(s_h0)
.control
set num_threads=1
* ---------- run 1: IREF = 125 uA ----------
* 1 us covers the wait and the probe for a ring down to 12 MHz (T = 85 ns), below which the cell time
* exceeds 2 us whatever M is.
tran 0.1n 1u
let vsup = -1
meas tran vsup find v(VDD) at=10n
if vsup < 0.5
  echo "osc: no supply level measured"
  quit 1
end
let vh = vsup/2
* MUXEN_0 and OSCEN rise at 20 ns; the wait ends at 148 ns. OSC's first rising edge after it starts
* the dropped period, its second (ta) starts the probe, its tenth (tb) ends it.
let ta = -1
let tb = -1
meas tran ta when v(OSC)=$&vh rise=2 td=148n
meas tran tb when v(OSC)=$&vh rise=10 td=148n
if ta < 0
  echo "osc: no OSC edge after the wait"
  quit 1
end
if tb < 0
  echo "osc: fewer than 10 OSC edges after the wait"
  quit 1
end
let t8 = tb - ta
let c0 = 2*250e6*t8
let m = floor(8*850/c0)
if m > 127
  let m = 127
end
if m < 1
  let m = 1
end
* The period T: over 16 periods from ta when the run holds them (a ring of 33 MHz or more),
* else over the probe's 8. The count window is M of these periods (N = 2*250e6*M*T): the ring
* runs at one frequency through it, so its length is not simulated again.
let k = 16
let tk = -1
meas tran tk when v(OSC)=$&vh rise=18 td=148n
if tk < 0
  let k = 8
  let tk = tb
end
let per1 = (tk - ta)/k
let vrf1 = -1
let cdm = -1
let sm = -1
let vmeas = -1
meas tran vrf1 avg v(IREF) from=$&ta to=$&tk
meas tran cdm avg v(cd_0) from=$&ta to=$&tk
meas tran sm avg v(s_h0) from=$&ta to=$&tk
meas tran vmeas avg v(MEAS) from=$&ta to=$&tk
if vrf1 < 0
  echo "osc: IREF level not measured"
  quit 1
end
if cdm < 0
  echo "osc: cd level not measured"
  quit 1
end
if sm < 0
  echo "osc: s level not measured"
  quit 1
end
if vmeas < 0
  echo "osc: MEAS level not measured"
  quit 1
end
let iref1 = 125e-6 + (vsup - vrf1)/1e6
let kend = k + 2
* Run 2 stops one period and 30 ns after run 1's last edge: its edges come 1 % sooner, and the first
* edge after the wait may fall on either side of it, which shifts run 2's edges by one.
let tstop2 = tk + per1 + 30e-9
* Keep run 1's figures as variables across the second run's plot.
set s_per1 = "$&per1"
set s_m = "$&m"
set s_k = "$&k"
set s_kend = "$&kend"
set s_tstop2 = "$&tstop2"
set s_iref1 = "$&iref1"
set s_cds = "$&cdm"
set s_sm = "$&sm"
set s_vmeas = "$&vmeas"
set s_vsup = "$&vsup"
set s_vh = "$&vh"
* ---------- run 2: IREF x 1.01, the same number of periods from the same start ----------
alterparam irefv=126.25u
reset
tran 0.1n $s_tstop2
let ta2 = -1
let tk2 = -1
let vrf2 = -1
meas tran ta2 when v(OSC)=$s_vh rise=2 td=148n
meas tran tk2 when v(OSC)=$s_vh rise=$s_kend td=148n
if ta2 < 0
  echo "osc: run 2, no OSC edge after the wait"
  quit 1
end
if tk2 < 0
  echo "osc: run 2, fewer OSC edges than in run 1"
  quit 1
end
meas tran vrf2 avg v(IREF) from=$&ta2 to=$&tk2
if vrf2 < 0
  echo "osc: run 2, IREF level not measured"
  quit 1
end
let m = $s_m
let per1 = $s_per1
let iref1 = $s_iref1
let per2 = (tk2 - ta2)/$s_k
let iref2 = 126.25e-6 + ($s_vsup - vrf2)/1e6
let sens_s = -(per2/per1 - 1)/(iref2/iref1 - 1)
let count_n = 2*250e6*m*per1
let count_step_pct = 100/(count_n*sens_s)
let cell_time_us = (0.128e-6 + (2 + m)*per1)*1e6
let f_osc_mhz = 1e-6/per1
let cd_s_v = $s_cds - $s_sm
let diode_vsg_v = $s_vsup - $s_vmeas
let mux_drop_v = $s_vmeas - $s_cds
let periods_m = m
echo "count_step_pct = $&count_step_pct"
echo "cell_time_us = $&cell_time_us"
echo "f_osc_mhz = $&f_osc_mhz"
echo "cd_s_v = $&cd_s_v"
echo "sens_s = $&sens_s"
echo "count_n = $&count_n"
echo "periods_m = $&periods_m"
echo "diode_vsg_v = $&diode_vsg_v"
echo "mux_drop_v = $&mux_drop_v"
.endc
.end
