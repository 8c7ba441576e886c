Bucket-Pair settle bench, drawn array: code 0 to 255 through the latches, from rest
.include settle_circuit.inc

* SIMULATOR
* The truncation error, not Newton's tolerance, sets settle_ns here: reltol 1e-4 with trtol 0.7 reads as
* reltol 1e-5 does. chgtol, abstol and the 200 ps maximum step loosen it only as far as keeps settle_ns
* within 0.01 ns and the residual within 0.002 LSB of reltol 1e-5 with a 50 ps step, at tt and ss_cold.
* No KLU: the drawn array's coupling capacitors cost it ten times the iterations.
.option reltol=1e-5 abstol=1e-10 chgtol=5e-14
.save v(CLK) v(D_0) v(IOUTP) v(IOUTN)
.control
* The record stops before the toggles start, at 176.8 ns: the single step and its quiet period only.
tran 10p 175n 0 200p
let vdiff = v(IOUTP) - v(IOUTN)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(CLK) v(D_0) vdiff
rusage all
.endc
.end
