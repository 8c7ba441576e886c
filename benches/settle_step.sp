Bucket-Pair settle bench, drawn array: code 0 to 255 through the latches, from rest
* signoff sets the models, the temperature and .param vdd; the default below is for a hand run.
.include settle_circuit.inc

* SIMULATOR
* reltol is tightened here because at 1e-4 each output node is solved to about 0.1 mV, a sixth of an LSB
* of vdiff, and an undershoot near the band's edge moved settle_ns by up to 0.19 ns with the time step.
* At 1e-5 a 50 ps maximum step is within 4 ps of a 10 ps one at tt. KLU is left out: with the drawn
* array's coupling capacitors it took ten times the Newton iterations of the default solver.
.option reltol=1e-5
.save v(CLK) v(D_0) v(IOUTP) v(IOUTN)
.control
* The record stops before the toggles start, at 176.8 ns: the single step and its quiet period only.
tran 10p 175n 0 50p
let vdiff = v(IOUTP) - v(IOUTN)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(CLK) v(D_0) vdiff
.endc
.end
