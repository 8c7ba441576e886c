Bucket-Pair settle bench, drawn array: code 0 to 255 through the latches, from rest
.include settle_circuit.inc

* SIMULATOR
* At reltol 1e-4 an output node is solved to about a sixth of an LSB, and settle_ns moved by up to
* 0.19 ns with the time step. No KLU: the drawn array's coupling capacitors cost it ten times the iterations.
.option reltol=1e-5
.save v(CLK) v(D_0) v(IOUTP) v(IOUTN)
.control
* The record stops before the toggles start, at 176.8 ns: the single step and its quiet period only.
tran 10p 175n 0 50p
let vdiff = v(IOUTP) - v(IOUTN)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(CLK) v(D_0) vdiff
rusage all
.endc
.end
