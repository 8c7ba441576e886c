import math

import numpy as np

from measure import waves

M0 = 8          # probe periods
M_MAX = 127
WAIT = 12       # bp_cal's settling wait, rising CLK edges (its parameter WAIT)


class CountError(ValueError):
    """Edge lists that are missing, unsorted, or too short for the window."""


def _edges(name, values):
    a = np.asarray(values, float)
    if a.ndim != 1:
        raise CountError(f"{name}: not a list of times")
    if not np.all(np.isfinite(a)):
        raise CountError(f"{name}: a time is not finite")
    if len(a) > 1 and np.any(np.diff(a) <= 0):
        raise CountError(f"{name}: times not strictly increasing")
    return a


def _periods(periods):
    if isinstance(periods, bool) or int(periods) != periods or not 1 <= periods <= M_MAX:
        raise CountError(f"periods {periods!r} is not an integer in 1..{M_MAX}")
    return int(periods)


def domain_window(clk_edges, osc_rises, t_arm, periods):
    """(T2, T(M+2)): the OSC rises that open and close one domain's count."""
    clk_edges = _edges("clock edges", clk_edges)
    osc_rises = _edges("OSC rises", osc_rises)
    periods = _periods(periods)
    after = osc_rises[osc_rises > t_arm]
    if len(after) < periods + 2:
        raise CountError(f"{len(after)} OSC rises after the arm at {t_arm:g}, the window needs {periods + 2}")
    t_start, t_end = after[1], after[periods + 1]
    if len(clk_edges) == 0 or clk_edges[-1] < t_end or clk_edges[0] > t_start:
        raise CountError("the clock edges do not cover the window")
    return t_start, t_end


def domain_count(clk_edges, osc_rises, t_arm, periods):
    """One domain's count: its CLK edges e with T2 < e <= T(M+2)."""
    t_start, t_end = domain_window(clk_edges, osc_rises, t_arm, periods)
    edges = np.asarray(clk_edges, float)
    return int(np.count_nonzero((edges > t_start) & (edges <= t_end)))


def falling_arm(fall_edges, t_arm_rise):
    """The falling domain's arm edge: the first falling CLK edge after the rising domain's."""
    fall_edges = _edges("falling edges", fall_edges)
    later = fall_edges[fall_edges > t_arm_rise]
    if len(later) == 0:
        raise CountError(f"no falling CLK edge after the arm at {t_arm_rise:g}")
    return float(later[0])


def arm_edge(rise_edges, t_launch, wait=WAIT):
    """The rising domain's arm edge: `wait` rising edges after the last one at or before t_launch
    (the edge that launched DIS_i, MUXEN_i and OSCEN)."""
    rise_edges = _edges("rising edges", rise_edges)
    before = np.nonzero(rise_edges <= t_launch)[0]
    if len(before) == 0:
        raise CountError(f"no rising CLK edge at or before {t_launch:g}")
    n = before[-1] + wait
    if n >= len(rise_edges):
        raise CountError("the record ends before the arm edge")
    return float(rise_edges[n])


def expected_count(rise_edges, fall_edges, osc_rises, t_arm_rise, periods, t_arm_fall=None):
    """The count bp_meas gives: rising-domain count plus falling-domain count.

    t_arm_rise is the rising CLK edge at which bp_cal sets arm; t_arm_fall, the falling domain's
    arm edge, defaults to the first falling edge after it.
    """
    if t_arm_fall is None:
        t_arm_fall = falling_arm(fall_edges, t_arm_rise)
    return (domain_count(rise_edges, osc_rises, t_arm_rise, periods)
            + domain_count(fall_edges, osc_rises, t_arm_fall, periods))


def m_from_probe(c0, n_target, m0=M0):
    """M = floor(m0 * N_TARGET / c0), clamped to 1..127."""
    for name, value in (("c0", c0), ("n_target", n_target)):
        if isinstance(value, bool) or int(value) != value or value < 1:
            raise CountError(f"{name} {value!r} is not a positive integer")
    return max(1, min(M_MAX, (m0 * int(n_target)) // int(c0)))


def edges_from_waves(t, clk, osc, level):
    """(rising CLK edges, falling CLK edges, OSC rises) from sampled waveforms at the threshold."""
    if not math.isfinite(level):
        raise CountError("threshold is not finite")
    rise = waves.crossings(t, clk, level, "rise")
    fall = waves.crossings(t, clk, level, "fall")
    osc_rises = waves.crossings(t, osc, level, "rise")
    if len(rise) < 2 or len(fall) < 2:
        raise CountError("CLK does not cross the threshold")
    return rise, fall, osc_rises
