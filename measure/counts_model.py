import math

import numpy as np

F_REF = 250e6
M0 = 8


class CurveError(ValueError):
    """A ring curve that can't be fitted or used."""


def fit_curve(currents, periods):
    """(T0, I0, S) of T = T0 * (I/I0)**-S, least squares in log-log; I0 is the middle current given."""
    i, t = np.asarray(currents, float), np.asarray(periods, float)
    if i.shape != t.shape or i.ndim != 1 or len(i) < 2:
        raise CurveError("the curve needs two or more (current, period) points")
    if np.any(i <= 0) or np.any(t <= 0) or not np.all(np.isfinite(i)) or not np.all(np.isfinite(t)):
        raise CurveError("currents and periods must be positive and finite")
    if len(set(i)) != len(i):
        raise CurveError("two points of the curve share a current")
    i0 = float(np.median(i))
    slope, intercept = np.polyfit(np.log(i / i0), np.log(t), 1)
    s = -slope
    if not s > 0:
        raise CurveError(f"the ring's period does not fall as its current rises (S = {s:.3g})")
    return math.exp(intercept), i0, s


def period(curve, current):
    t0, i0, s = curve
    return t0 * (np.asarray(current, float) / i0) ** (-s)


def probe_m(c0, n_target):
    """M from a probe count c0, as the logic takes it."""
    if c0 < 1:
        raise CurveError(f"probe count {c0} is below one")
    return int(min(127, max(1, (M0 * n_target) // c0)))


def count(curve, current, m, phase=0.5):
    """Counts in half reference periods over m periods; phase is where the window starts within a half
    period (0 to 1), a scalar or one for each current."""
    return np.floor(2 * F_REF * m * period(curve, current) + np.asarray(phase, float)).astype(int)


def quantised_counts(curve, currents, n_target, phases=None):
    """(M, counts) for cells measured in index order, the first one probed over M0 periods.

    phases holds the probe's window phase, then one for each cell; by default every window starts half
    a period in, which rounds each count to the nearest."""
    phases = np.full(len(currents) + 1, 0.5) if phases is None else np.asarray(phases, float)
    if phases.shape != (len(currents) + 1,) or np.any(phases < 0) or np.any(phases >= 1):
        raise CurveError(f"{len(currents) + 1} window phases in [0, 1) are needed, got {phases}")
    c0 = int(count(curve, currents[0], M0, phases[0]))
    m = probe_m(c0, n_target)
    return m, [int(c) for c in count(curve, currents, m, phases[1:])]
