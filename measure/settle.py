import os
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, crossings, figure, read_wrdata, value_at

LSB_DIFF = 2 * 15.625e-6 * 50.0      # V
BAND = 0.5 * LSB_DIFF                # V, half-width
STEP = -255 * LSB_DIFF               # V, vdiff falls as the code rises
QUIET_AFTER = 150e-9                 # s, six of VBN's 25 ns time constants
RESIDUAL_AFTER = 20e-9               # s
MIN_TOGGLES = 50


def period_mean(t, v, start, period):
    """Time average of v over [start, start + period], trapezoidal, with the ends interpolated."""
    stop = start + period
    if stop > t[-1]:
        raise WaveError(f"the record ends at {t[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate((value_at(t, v, start), v[inside], value_at(t, v, stop)))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / period)


def clock_period(falls):
    if len(falls) < 3:
        raise WaveError("fewer than three falling CLK edges in the record")
    return float(np.median(np.diff(falls)))


def step_response(t, vdiff, edge, period):
    """{settle_ns, residual_lsb, quiet_start} of the step latched at edge."""
    quiet = edge + QUIET_AFTER
    final = period_mean(t, vdiff, quiet, period)
    start = float(value_at(t, vdiff, edge)[0])
    step = final - start
    if not 0.7 * abs(STEP) <= abs(step) <= 1.3 * abs(STEP) or np.sign(step) != np.sign(STEP):
        raise WaveError(f"the step at {edge * 1e9:.4g} ns is {step * 1e3:.4g} mV, not the full-scale {STEP * 1e3:.4g} mV")

    window = (t > edge) & (t < quiet)
    tw = np.concatenate(([edge], t[window], [quiet]))
    vw = np.concatenate(([start], vdiff[window], value_at(t, vdiff, quiet))) - final
    outside = np.nonzero(np.abs(vw) > BAND)[0]
    if len(outside) == 0:
        raise WaveError(f"vdiff is inside the band at the edge ({edge * 1e9:.4g} ns) already")
    last = outside[-1]
    if last == len(tw) - 1:
        raise WaveError(f"vdiff is still {vw[-1] / LSB_DIFF:.3g} LSB from its final value {QUIET_AFTER * 1e9:g} ns after the edge")

    # Where the waveform re-enters the band, between the last point outside and the next.
    level = BAND if vw[last] > 0 else -BAND
    t0, t1, y0, y1 = tw[last], tw[last + 1], vw[last], vw[last + 1]
    exit_time = t0 + (level - y0) * (t1 - t0) / (y1 - y0)

    residual = period_mean(t, vdiff, edge + RESIDUAL_AFTER, period) - final
    return {"settle_ns": (exit_time - edge) * 1e9, "residual_lsb": residual / LSB_DIFF, "quiet_start": quiet}


def latching_edges(t, clk, d):
    """(edge of the single step, edge of the step after toggling, toggles before the latter)."""
    if d.max() - d.min() < 0.5 * (clk.max() - clk.min()):
        raise WaveError("D never switches: no code step in the record")
    d_mid = 0.5 * (d.max() + d.min())
    clk_mid = 0.5 * (clk.max() + clk.min())
    d_up = crossings(t, d, d_mid, "rise")
    d_all = crossings(t, d, d_mid, "both")
    falls = crossings(t, clk, clk_mid, "fall")
    if len(d_up) < 2:
        raise WaveError(f"D rises {len(d_up)} times: the record needs a single step and a toggled one")
    edges = []
    for rise in (d_up[0], d_up[-1]):
        later = falls[falls > rise]
        if len(later) == 0:
            raise WaveError(f"no falling CLK edge after D rises at {rise * 1e9:.4g} ns")
        edges.append(float(later[0]))
    toggles = int(np.count_nonzero((d_all > edges[0]) & (d_all < d_up[-1])))
    return edges[0], edges[1], toggles, d_all, falls


def measure(t, clk, d, vdiff):
    """[single step, step after toggling], each as step_response gives it."""
    t, clk, d, vdiff = (np.asarray(x, float) for x in (t, clk, d, vdiff))
    single, toggled, toggles, d_all, falls = latching_edges(t, clk, d)
    period = clock_period(falls)
    first = step_response(t, vdiff, single, period)
    moves = d_all[(d_all > single) & (d_all < first["quiet_start"] + period)]
    if len(moves):
        raise WaveError(f"D moves at {moves[0] * 1e9:.4g} ns, before the single step's quiet period ends")
    if toggles < MIN_TOGGLES:
        raise WaveError(f"D toggles {toggles} times before the last step, fewer than {MIN_TOGGLES}")
    return [first, step_response(t, vdiff, toggled, period)]


def measure_single(t, clk, d, vdiff):
    """[the single step] of a record that stops before any toggling."""
    t, clk, d, vdiff = (np.asarray(x, float) for x in (t, clk, d, vdiff))
    if d.max() - d.min() < 0.5 * (clk.max() - clk.min()):
        raise WaveError("D never switches: no code step in the record")
    d_mid = 0.5 * (d.max() + d.min())
    moves = crossings(t, d, d_mid, "both")
    if len(moves) != 1 or d[-1] < d_mid:
        raise WaveError(f"D crosses its midpoint {len(moves)} times: a single rising step was expected")
    falls = crossings(t, clk, 0.5 * (clk.max() + clk.min()), "fall")
    later = falls[falls > moves[0]]
    if len(later) == 0:
        raise WaveError(f"no falling CLK edge after D rises at {moves[0] * 1e9:.4g} ns")
    return [step_response(t, vdiff, float(later[0]), clock_period(falls))]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    single = "--single" in argv
    argv = [word for word in argv if word != "--single"]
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
    timing = measure_single if single else measure
    for case in timing(waves["scale"], waves["v(clk)"], waves["v(d_0)"], waves["vdiff"]):
        figure("settle_ns", case["settle_ns"])
        figure("residual_lsb", case["residual_lsb"])


if __name__ == "__main__":
    main()
