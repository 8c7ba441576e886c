Bucket-Pair supply bench: supply current converting at full-scale code
* core_ma is the analog core's share, averaged over ten clock periods of a transient (an operating point
* would leave the latches undefined). The post adds the routed logic's share, from the flow.
.param vdd=1.2
.include ../ip/dac_core.spice
.include ../ip/unit_array.spice
.include ../ip/cell_sw.spice
.include ../ip/sw_driver.spice
.include ../ip/bias.spice
.include ../ip/meas_mux.spice
.include ../ip/ring_osc.spice

* SUPPLY AND REFERENCE
* IREF from a current source with 1 MOhm beside it
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 125u
rref VDD IREF 1meg

* CLOCK
* 250 MHz through 50 ohm, 50 ps edges
vclk clk_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_src CLK 50

* DATA
* Full-scale code: all 19 D pins high through 1 kOhm each
vd d_src 0 {vdd}
rd0 d_src D_0 1k
rd1 d_src D_1 1k
rd2 d_src D_2 1k
rd3 d_src D_3 1k
rd4 d_src D_4 1k
rd5 d_src D_5 1k
rd6 d_src D_6 1k
rd7 d_src D_7 1k
rd8 d_src D_8 1k
rd9 d_src D_9 1k
rd10 d_src D_10 1k
rd11 d_src D_11 1k
rd12 d_src D_12 1k
rd13 d_src D_13 1k
rd14 d_src D_14 1k
rd15 d_src D_15 1k
rd16 d_src D_16 1k
rd17 d_src D_17 1k
rd18 d_src D_18 1k

* CALIBRATION CONTROLS
* Held low through 1 kOhm: no cell disabled, no mux tap on, ring stopped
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
* OSC drives a synchroniser flop, about 5 fF
cosc OSC VSS 5f

* LOADS
* 50 ohm and 1 pF per side to the supply
rlp VDD IOUTP 50
clp VDD IOUTP 1p
rln VDD IOUTN 50
cln VDD IOUTN 1p

xdut VDD VSS IREF CLK D_0 D_1 D_2 D_3 D_4 D_5 D_6 D_7 D_8 D_9 D_10 D_11 D_12 D_13 D_14
+ D_15 D_16 D_17 D_18 DIS_0 DIS_1 DIS_2 DIS_3 DIS_4 DIS_5 DIS_6 DIS_7 DIS_8 DIS_9 DIS_10 DIS_11
+ DIS_12 DIS_13 MUXEN_0 MUXEN_1 MUXEN_2 MUXEN_3 MUXEN_4 MUXEN_5 MUXEN_6 MUXEN_7 MUXEN_8 MUXEN_9
+ MUXEN_10 MUXEN_11 MUXEN_12 MUXEN_13 OSCEN OSC IOUTP IOUTN dac_core

.save i(vdd)
.control
tran 10p 60n 0 20p
* A vector, because par() expressions fail in a .control meas
let idd = -1000*i(vdd)
meas tran core_ma avg idd from=20n to=60n
.endc
.end
