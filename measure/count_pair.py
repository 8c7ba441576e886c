import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.osc import OscError, average, select_time, sequence_times, wait_ns, window_edges
from measure.waves import WaveError, figure, read_wrdata

F_REF = 250e6
N_TARGET = 850
M0 = 8
PERIODS = 16
LOAD = 400.0
QUIET = (1e-9, 15e-9)      # before the first select edge, at the operating point


class PairError(ValueError):
    """A record from which the pair's counts can't be taken."""


def operating_current(waves, cell, vdd):
    t = waves["scale"]
    pos = average(t, waves[f"v(op{cell})"], *QUIET)
    neg = average(t, waves[f"v(on{cell})"], *QUIET)
    return (2 * vdd - pos - neg) / LOAD


def window(waves, cell, vdd, wait, stop=None):
    """Probe and mean period of one counted window, as bp_meas takes them after its wait."""
    level = vdd / 2
    select = select_time({"scale": waves["scale"], "v(muxen_0)": waves[f"v(muxen_{cell})"]}, level)
    edges = window_edges(waves["scale"], waves["v(osc)"], level, select + wait, PERIODS + 2)
    if stop is not None and edges[-1] > stop:
        raise PairError(f"cell {cell}'s window ends {(edges[-1] - stop) * 1e9:.3g} ns after its select falls")
    probe = 2 * F_REF * (edges[1 + M0] - edges[1])
    period = (edges[1 + PERIODS] - edges[1]) / PERIODS
    return probe, period, edges[1], edges[1 + PERIODS]


def fall_time(waves, cell, vdd):
    t = waves["scale"]
    wave = waves[f"v(muxen_{cell})"]
    above = wave > vdd / 2
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    return float(t[falls[0] + 1]) if len(falls) else None


def measure(nominal, raised, vdd, wait):
    """Counts of cells 0 and 1 at cell 0's M, and the count error of cell 1 from the operating currents."""
    for name in ("v(osc)", "v(muxen_0)", "v(muxen_1)", "v(op0)", "v(on0)", "v(op1)", "v(on1)",
                 "v(cd_0)", "v(s_h0)", "v(cd_1)", "v(s_h1)"):
        if name not in nominal:
            raise PairError(f"the nominal record has no {name}")
    for name in ("v(osc)", "v(muxen_0)", "v(op0)", "v(on0)"):
        if name not in raised:
            raise PairError(f"the raised record has no {name}")

    # OPERATING CURRENTS
    current_0 = operating_current(nominal, 0, vdd)
    current_1 = operating_current(nominal, 1, vdd)
    current_raised = operating_current(raised, 0, vdd)
    if not current_raised > current_0:
        raise PairError("cell 0 carried no more current with the raised reference")

    # COUNTS AT ONE M
    probe, period_0, first_0, last_0 = window(nominal, 0, vdd, wait, fall_time(nominal, 0, vdd))
    _, period_1, first_1, last_1 = window(nominal, 1, vdd, wait)
    _, period_raised, _, _ = window(raised, 0, vdd, wait)
    if not period_raised < period_0:
        raise PairError("the ring did not run faster with more current")
    sensitivity = -math.log(period_raised / period_0) / math.log(current_raised / current_0)
    m = int(min(127, max(1, (M0 * N_TARGET) // probe)))
    count_0 = 2 * F_REF * m * period_0
    count_1 = 2 * F_REF * m * period_1
    expected_1 = count_0 * (current_1 / current_0) ** (-sensitivity)

    # HEADROOM WHILE COUNTED
    t = nominal["scale"]
    room_0 = average(t, nominal["v(cd_0)"] - nominal["v(s_h0)"], first_0, last_0)
    room_1 = average(t, nominal["v(cd_1)"] - nominal["v(s_h1)"], first_1, last_1)
    return {
        "pair_err_counts": abs(count_1 - expected_1), "pair_err_signed": count_1 - expected_1,
        "count_0": count_0, "count_1": count_1, "expected_1": expected_1, "periods_m": m,
        "sens_s": sensitivity, "current_0_ua": current_0 * 1e6, "current_1_ua": current_1 * 1e6,
        "cd_s_0_v": room_0, "cd_s_1_v": room_1,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("measure.count_pair: give the run folder, or run under signoff (SIGNOFF_DIR)")
    vdd = float(argv[1]) if len(argv) > 1 else float(os.environ["SIGNOFF_VDD"])
    nominal = read_wrdata(folder / "pair_nominal.dat")
    raised = read_wrdata(folder / "pair_raised.dat")
    wait = wait_ns(sequence_times(25.0, 25.0, folder / "logic")) * 1e-9
    for name, value in measure(nominal, raised, vdd, wait).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (PairError, OscError, WaveError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"count_pair bench failed: {error}", file=sys.stderr)
        sys.exit(1)
