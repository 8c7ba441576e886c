"""Settling time of the full-scale step (the specification, section 6, row 3).

Reads settle.dat, which benches/settle.sp writes in its run folder ($SIGNOFF_DIR, or the folder given
as the first argument): time, v(clk), v(d_0) and vdiff = v(IOUTP) - v(IOUTN). The latching edge is the
first falling CLK edge (at 50 % of its swing) after D rises through 50 %; the final value is vdiff
20 ns after that edge; settle_ns is the time from the edge to the last exit from a band of +-0.5 LSB
about the final value. The band is taken on the differential output, where one LSB is
2 * 15.625 uA * 50 ohm = 1.5625 mV, so +-0.78125 mV.

vdiff = (127.5 - code) LSB, so code 0 to 255 steps vdiff by -255 LSB, from +0.199 V to -0.199 V (the
current moves from IOUTN to IOUTP, whose load drops): a step that is not within 30 % of that, or of the
other sign, is a broken bench and fails.

    python3 -m measure.settle [RUN_FOLDER]
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, crossings, figure, read_wrdata, value_at

LSB_DIFF = 2 * 15.625e-6 * 50.0      # V, one LSB of the differential output
BAND = 0.5 * LSB_DIFF                # V, half-width of the settling band
FINAL_AFTER = 20e-9                  # s, the final value is taken this long after the edge
STEP = -255 * LSB_DIFF               # V, the expected step of vdiff, code 0 to 255 (-398 mV)


def settle_time(t, clk, d, vdiff):
    """Seconds from the latching CLK edge to the last exit from the band, and that edge's time."""
    t, clk, d, vdiff = (np.asarray(x, float) for x in (t, clk, d, vdiff))
    d_mid = 0.5 * (d.max() + d.min())
    clk_mid = 0.5 * (clk.max() + clk.min())
    if d.max() - d.min() < 0.5 * (clk.max() - clk.min()):
        raise WaveError("D never switches: no code step in the record")
    d_up = crossings(t, d, d_mid, "rise")
    if len(d_up) == 0:
        raise WaveError("D never rises through 50 %: no code step from 0 to 255")
    falls = crossings(t, clk, clk_mid, "fall")
    falls = falls[falls > d_up[0]]
    if len(falls) == 0:
        raise WaveError("no falling CLK edge after D rises")
    edge = falls[0]
    final_time = edge + FINAL_AFTER
    if final_time > t[-1]:
        raise WaveError(f"the record ends at {t[-1] * 1e9:.3g} ns, before the final value at {final_time * 1e9:.3g} ns")
    final = value_at(t, vdiff, final_time)[0]
    start = value_at(t, vdiff, edge)[0]
    step = final - start
    if not 0.7 * abs(STEP) <= abs(step) <= 1.3 * abs(STEP) or np.sign(step) != np.sign(STEP):
        raise WaveError(f"the step is {step * 1e3:.4g} mV, not the full-scale {STEP * 1e3:.4g} mV")
    window = (t >= edge) & (t <= final_time)
    tw, vw = t[window], vdiff[window] - final
    outside = np.nonzero(np.abs(vw) > BAND)[0]
    if len(outside) == 0:
        raise WaveError("vdiff is inside the band at the edge already: the step did not happen after it")
    last = outside[-1]
    if last == len(tw) - 1:
        raise WaveError("vdiff is outside the band at the end of the window")
    # Interpolate where the waveform re-enters the band between the last outside point and the next.
    level = BAND if vw[last] > 0 else -BAND
    t0, t1, y0, y1 = tw[last], tw[last + 1], vw[last], vw[last + 1]
    exit_time = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
    return exit_time - edge, edge


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("measure.settle: give the run folder, or run under signoff (SIGNOFF_DIR)")
    waves = read_wrdata(folder / "settle.dat")
    for name in ("v(clk)", "v(d_0)", "vdiff"):
        if name not in waves:
            raise WaveError(f"{folder / 'settle.dat'}: no vector {name}")
    seconds, _ = settle_time(waves["scale"], waves["v(clk)"], waves["v(d_0)"], waves["vdiff"])
    figure("settle_ns", seconds * 1e9)


if __name__ == "__main__":
    main()
