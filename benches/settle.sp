Bucket-Pair settle bench: code 0 to 255 through the latches, alone and after full-rate toggling
.include settle_circuit.inc

* SIMULATOR
* The truncation error, not Newton's tolerance, sets settle_ns here. chgtol, abstol and the 200 ps maximum
* step loosen it only as far as keeps each settle_ns within 0.01 ns and each residual within 0.002 LSB of
* reltol 1e-5 with a 50 ps step, at tt and ss_cold. No KLU: the drawn array's coupling capacitors cost it
* ten times the iterations.
.option reltol=1e-5 abstol=1e-10 chgtol=5e-14
.save v(CLK) v(D_0) v(IOUTP) v(IOUTN)
.control
tran 10p 538n 0 200p
let vdiff = v(IOUTP) - v(IOUTN)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(CLK) v(D_0) vdiff
rusage all
.endc
.end
