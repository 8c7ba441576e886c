Bucket-Pair driver latch timing: setup and hold of the D latches behind a kit buffer
* signoff sets the models, the temperature and .param vdd; the default below is for a hand run.
.param vdd=1.2
.include ../ip/dac_core.spice
.include ../ip/unit_array.spice
.include ../ip/cell_sw.spice
.include ../ip/sw_driver.spice
.include ../ip/bias.spice
.include ../ip/meas_mux.spice
.include ../ip/ring_osc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 125u
rref VDD IREF 1meg

* CLOCK
* 250 MHz through 50 ohm, 50 ps edges: rising at 0.525 ns + 4k ns, falling at 2.525 ns + 4k ns
vclk clk_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_src CLK 50

* DATA
* Each half cell's D comes from the logic's port (200 ohm, 100 ps edges) through a kit buffer and
* about 25 um of wire. Half cell i steps at its own offset from each clock edge:
*   rises s before the falling edge at 14.525 ns and falls s before the one at 22.525 ns (setup),
*   rises h after the rising edge at 24.525 ns and falls h after the one at 28.525 ns (hold).
.subckt dport out VDD VSS s=0 h=0
vd src VSS PWL(0 0 {14.475e-9-s} 0 {14.575e-9-s} {vdd} {22.475e-9-s} {vdd} {22.575e-9-s} 0
+ {24.475e-9+h} 0 {24.575e-9+h} {vdd} {28.475e-9+h} {vdd} {28.575e-9+h} 0)
rd src lin 200
xbuf out lin VDD VSS sg13g2_buf_1
cw out VSS 5f
.ends dport

xd0 D_0 VDD VSS dport s=1.0n h=-0.30n
xd1 D_1 VDD VSS dport s=0.70n h=-0.20n
xd2 D_2 VDD VSS dport s=0.50n h=-0.15n
xd3 D_3 VDD VSS dport s=0.40n h=-0.10n
xd4 D_4 VDD VSS dport s=0.35n h=-0.06n
xd5 D_5 VDD VSS dport s=0.30n h=-0.03n
xd6 D_6 VDD VSS dport s=0.25n h=0
xd7 D_7 VDD VSS dport s=0.20n h=0.03n
xd8 D_8 VDD VSS dport s=0.15n h=0.06n
xd9 D_9 VDD VSS dport s=0.10n h=0.10n
xd10 D_10 VDD VSS dport s=0.05n h=0.15n
xd11 D_11 VDD VSS dport s=0 h=0.20n
xd12 D_12 VDD VSS dport s=-0.05n h=0.30n
xd13 D_13 VDD VSS dport s=-0.10n h=0.50n
* binary cells held at 0
rd14 D_14 VSS 1k
rd15 D_15 VSS 1k
rd16 D_16 VSS 1k
rd17 D_17 VSS 1k
rd18 D_18 VSS 1k

* CALIBRATION CONTROLS LOW
rdis0 DIS_0 VSS 1k
rdis1 DIS_1 VSS 1k
rdis2 DIS_2 VSS 1k
rdis3 DIS_3 VSS 1k
rdis4 DIS_4 VSS 1k
rdis5 DIS_5 VSS 1k
rdis6 DIS_6 VSS 1k
rdis7 DIS_7 VSS 1k
rdis8 DIS_8 VSS 1k
rdis9 DIS_9 VSS 1k
rdis10 DIS_10 VSS 1k
rdis11 DIS_11 VSS 1k
rdis12 DIS_12 VSS 1k
rdis13 DIS_13 VSS 1k
rmux0 MUXEN_0 VSS 1k
rmux1 MUXEN_1 VSS 1k
rmux2 MUXEN_2 VSS 1k
rmux3 MUXEN_3 VSS 1k
rmux4 MUXEN_4 VSS 1k
rmux5 MUXEN_5 VSS 1k
rmux6 MUXEN_6 VSS 1k
rmux7 MUXEN_7 VSS 1k
rmux8 MUXEN_8 VSS 1k
rmux9 MUXEN_9 VSS 1k
rmux10 MUXEN_10 VSS 1k
rmux11 MUXEN_11 VSS 1k
rmux12 MUXEN_12 VSS 1k
rmux13 MUXEN_13 VSS 1k
roscen OSCEN VSS 1k
cosc OSC VSS 5f                 $ synchroniser flop input

* LOAD
rlp VDD IOUTP 50
clp VDD IOUTP 1p
rln VDD IOUTN 50
cln VDD IOUTN 1p

xdut VDD VSS IREF CLK D_0 D_1 D_2 D_3 D_4 D_5 D_6 D_7 D_8 D_9 D_10 D_11 D_12 D_13 D_14
+ D_15 D_16 D_17 D_18 DIS_0 DIS_1 DIS_2 DIS_3 DIS_4 DIS_5 DIS_6 DIS_7 DIS_8 DIS_9 DIS_10 DIS_11
+ DIS_12 DIS_13 MUXEN_0 MUXEN_1 MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9
+ MUXEN_10 MUXEN_11 MUXEN_12 MUXEN_13 OSCEN OSC IOUTP IOUTN dac_core

.save v(VDD) v(CLK) v(xdut.VSWL)
+ v(D_0) v(D_1) v(D_2) v(D_3) v(D_4) v(D_5) v(D_6) v(D_7) v(D_8) v(D_9) v(D_10) v(D_11) v(D_12) v(D_13)
+ v(xd0.lin) v(xd13.lin)
+ v(xdut.gp_h0) v(xdut.gp_h1) v(xdut.gp_h2) v(xdut.gp_h3) v(xdut.gp_h4) v(xdut.gp_h5) v(xdut.gp_h6)
+ v(xdut.gp_h7) v(xdut.gp_h8) v(xdut.gp_h9) v(xdut.gp_h10) v(xdut.gp_h11) v(xdut.gp_h12) v(xdut.gp_h13)
+ v(xdut.gn_h0) v(xdut.gn_h1) v(xdut.gn_h2) v(xdut.gn_h3) v(xdut.gn_h4) v(xdut.gn_h5) v(xdut.gn_h6)
+ v(xdut.gn_h7) v(xdut.gn_h8) v(xdut.gn_h9) v(xdut.gn_h10) v(xdut.gn_h11) v(xdut.gn_h12) v(xdut.gn_h13)
.control
tran 10p 31n 0 10p
meas tran vdd_v avg v(VDD) from=1n to=2n
meas tran vswl_v avg v(xdut.VSWL) from=23n to=24n
let vhalf = vdd_v/2
let swing = vdd_v - vswl_v

* BUFFER
* From the port to the latch's D pin, driver 0 (offset s = 1 ns, h = -0.3 ns)
meas tran buf_rise_ns trig v(xd0.lin) val=$&vhalf rise=1 targ v(D_0) val=$&vhalf rise=1
meas tran buf_fall_ns trig v(xd0.lin) val=$&vhalf fall=1 targ v(D_0) val=$&vhalf fall=1
let buf_rise_ns = buf_rise_ns*1e9
let buf_fall_ns = buf_fall_ns*1e9
print buf_rise_ns buf_fall_ns

* SETUP
* For each half cell: D at the latch before the falling edge, and the gates' crossing after it
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran td when v(D_$i)=$&vhalf rise=1 from=12.6n to=15.5n
  meas tran tx when v(xdut.gp_h$i)=v(xdut.gn_h$i) cross=1 from=12.6n to=18n
  let rise_setup_ns_$i = (14.525e-9 - td)*1e9
  let rise_delay_ns_$i = (tx - 14.525e-9)*1e9
  print rise_setup_ns_$i rise_delay_ns_$i
  unlet td tx
  meas tran td when v(D_$i)=$&vhalf fall=1 from=20.6n to=23.5n
  meas tran tx when v(xdut.gp_h$i)=v(xdut.gn_h$i) cross=1 from=20.6n to=26n
  let fall_setup_ns_$i = (22.525e-9 - td)*1e9
  let fall_delay_ns_$i = (tx - 22.525e-9)*1e9
  print fall_setup_ns_$i fall_delay_ns_$i
  unlet td tx
end

* HOLD
* D at the latch after the rising edge, and how far the held gate moves before the next falling edge
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran td when v(D_$i)=$&vhalf rise=1 from=23.6n to=25.5n
  meas tran gmax max v(xdut.gp_h$i) from=24.525n to=26.375n
  let rise_hold_ns_$i = (td - 24.525e-9)*1e9
  let rise_kick_$i = (gmax - vswl_v)/swing
  print rise_hold_ns_$i rise_kick_$i
  unlet td gmax
  meas tran td when v(D_$i)=$&vhalf fall=1 from=27.6n to=29.5n
  meas tran gmin min v(xdut.gp_h$i) from=28.525n to=30.375n
  let fall_hold_ns_$i = (td - 28.525e-9)*1e9
  let fall_kick_$i = (vdd_v - gmin)/swing
  print fall_hold_ns_$i fall_kick_$i
  unlet td gmin
end
.endc
.end
