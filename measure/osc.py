import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import rtl_sort
from measure.waves import WaveError, crossings, figure, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "osc_cycles_tb.sv"

F_REF = 250e6
N_TARGET = 850
M0 = 8                     # probe periods
PERIODS = 16               # periods over which the ring's period is taken
IREF = 125e-6
IREF_RAISED = 126.25e-6
RREF = 1e6                 # the reference source's own resistance, beside it
# A half cell three sigma weaker than cell 0: the unit's 2.5 % at ss, -40 C over 16 units.
SIGMA_HALF = 0.025 / 4
SETTLED = 0.25             # of a count step: a period this close to the final one is settled


class OscError(ValueError):
    """A record or a logic run from which the osc figures can't be taken."""


def sequence_times(first_ns, other_ns, folder):
    """The logic's own sequence with an ideal oscillator: {'mux': [(cell, ns)], 'arm': [ns], 'end': ...}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "osc_cycles.vvp"
    try:
        sources = [str(TESTBENCH)] + rtl_sort.logic_sources()
    except rtl_sort.RtlError as error:
        raise OscError(str(error)) from None
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise OscError(f"iverilog failed: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(program), f"+first_ns={first_ns:.6f}", f"+other_ns={other_ns:.6f}"],
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise OscError(f"vvp failed: {(run.stdout + run.stderr).strip()[-400:]}")
    return parse_sequence(run.stdout)


def parse_sequence(text):
    events = {"mux": [], "arm": [], "end": None}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("benches/") or "$finish" in line:
            continue
        try:
            if words[0] == "mux" and len(words) == 3:
                events["mux"].append((int(words[1]), float(words[2])))
            elif words[0] == "arm" and len(words) == 2:
                events["arm"].append(float(words[1]))
            elif words[0] in ("done", "error", "timeout") and len(words) == 2:
                events["end"] = (words[0], float(words[1]))
            else:
                raise ValueError
        except ValueError:
            raise OscError(f"the sequence printed a line that can't be read: {line!r}") from None
    if events["end"] is None or events["end"][0] != "done":
        raise OscError(f"the calibration run did not end with CAL_DONE: {events['end']}")
    return events


def wait_ns(events):
    """From a cell's MUXEN rise to the arm of its window, in ns; the same for every window."""
    mux = [t for _, t in events["mux"]]
    if len(mux) < 2 or len(events["arm"]) != len(mux):
        raise OscError("the sequence does not pair each MUXEN rise with one arm")
    waits = np.array(events["arm"]) - np.array(mux)
    if np.ptp(waits) > 1e-6 or waits[0] <= 0:
        raise OscError(f"the waits differ from window to window: {sorted(set(waits))}")
    return float(waits[0])


def cell_time_ns(events, cell=1):
    """From cell's MUXEN rise to the next cell's: the whole time that the sequence spends on it."""
    rises = dict((k, t) for k, t in events["mux"] if k in (cell, cell + 1))
    if cell not in rises or cell + 1 not in rises:
        raise OscError(f"the sequence has no MUXEN rise of cells {cell} and {cell + 1}")
    return rises[cell + 1] - rises[cell]


def window_edges(t, osc, level, start, count):
    """The first `count` rising OSC crossings after `start`."""
    edges = crossings(t, osc, level, "rise")
    edges = edges[edges > start]
    if len(edges) < count:
        raise OscError(f"{len(edges)} OSC rises after {start * 1e9:.4g} ns, {count} needed")
    return edges[:count]


def average(t, y, start, stop):
    """Mean of y over [start, stop], trapezoidal on the simulator's own points."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise OscError("no points to average over")
    ts = np.concatenate(([start], t[inside], [stop]))
    ys = np.interp(ts, t, y)
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (stop - start))


def select_time(waves, level):
    rises = crossings(waves["scale"], waves["v(muxen_0)"], level, "rise")
    if len(rises) != 1:
        raise OscError(f"MUXEN_0 rises {len(rises)} times, once expected")
    return float(rises[0])


def settle_time(edges, start, tolerance, span=M0):
    """From start to the first edge after which every mean over span periods lies within tolerance
    (relative) of the record's last such mean: where a probe could begin."""
    if len(edges) < 2 * span + 2:
        raise OscError("too few periods to time the ring's settling")
    means = (edges[span:] - edges[:-span]) / span
    off = np.nonzero(np.abs(means / means[-1] - 1) > tolerance)[0]
    if len(off) == 0:
        return float(edges[0] - start)
    if off[-1] >= len(means) - span:
        raise OscError("the ring's period is still moving at the end of the record")
    return float(edges[off[-1] + 1] - start)


def measure(nominal, raised, vdd, wait):
    """The osc figures from the two records (dicts of arrays) and the logic's wait in seconds."""
    for name in ("v(osc)", "v(muxen_0)", "v(iref)", "v(meas)", "v(cd_0)", "v(s_h0)"):
        if name not in nominal:
            raise OscError(f"the nominal record has no {name}")
    for name in ("v(osc)", "v(muxen_0)", "v(iref)"):
        if name not in raised:
            raise OscError(f"the raised record has no {name}")
    level = vdd / 2
    t = nominal["scale"]

    # PROBE AND PERIOD
    select = select_time(nominal, level)
    edges = window_edges(t, nominal["v(osc)"], level, select + wait, PERIODS + 2)
    probe = 2 * F_REF * (edges[1 + M0] - edges[1])
    m = int(min(127, max(1, (M0 * N_TARGET) // probe)))
    period = (edges[1 + PERIODS] - edges[1]) / PERIODS
    first, last = edges[1], edges[1 + PERIODS]
    current = IREF + (vdd - average(t, nominal["v(iref)"], first, last)) / RREF

    # RAISED REFERENCE
    select2 = select_time(raised, level)
    edges2 = window_edges(raised["scale"], raised["v(osc)"], level, select2 + wait, PERIODS + 2)
    period2 = (edges2[1 + PERIODS] - edges2[1]) / PERIODS
    current2 = IREF_RAISED + (vdd - average(raised["scale"], raised["v(iref)"], edges2[1], edges2[1 + PERIODS])) / RREF
    if not period2 < period:
        raise OscError("the ring did not run faster with more current")
    sensitivity = -(period2 / period - 1) / (current2 / current - 1)

    count = 2 * F_REF * m * period
    step_pct = 100 / (count * sensitivity)

    # SETTLING OF MUX AND RING
    all_edges = crossings(t, nominal["v(osc)"], level, "rise")
    all_edges = all_edges[all_edges > select]
    settle = settle_time(all_edges, select, SETTLED * step_pct / 100)

    # HEADROOM
    cd = average(t, nominal["v(cd_0)"], first, last)
    source = average(t, nominal["v(s_h0)"], first, last)
    meas = average(t, nominal["v(meas)"], first, last)
    return {
        "count_step_pct": step_pct, "sens_s": sensitivity, "count_n": count, "periods_m": m,
        "period_ns": period * 1e9, "f_osc_mhz": 1e-6 / period, "ring_settle_ns": settle * 1e9,
        "settle_margin_ns": (first - select - settle) * 1e9,
        "cd_s_v": cd - source, "s_v": source, "diode_vsg_v": vdd - meas, "mux_drop_v": meas - cd,
    }


def weak_period(period, sensitivity):
    """The period of a half cell three sigma weaker than cell 0, on the ring's power law."""
    return period * (1 - 3 * SIGMA_HALF) ** (-sensitivity)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("measure.osc: give the run folder, or run under signoff (SIGNOFF_DIR)")
    vdd = float(argv[1]) if len(argv) > 1 else float(os.environ["SIGNOFF_VDD"])
    nominal = read_wrdata(folder / "osc_nominal.dat")
    raised = read_wrdata(folder / "osc_raised.dat")

    # The wait does not depend on the ring's period; a first run with any period gives it.
    logic_dir = folder / "logic"
    wait = wait_ns(sequence_times(25.0, 25.0, logic_dir)) * 1e-9
    result = measure(nominal, raised, vdd, wait)

    period_ns = result["period_ns"]
    events = sequence_times(period_ns, weak_period(period_ns, result["sens_s"]), logic_dir)
    result["cell_time_us"] = cell_time_ns(events) * 1e-3
    result["wait_ns"] = wait * 1e9
    for name, value in result.items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (OscError, WaveError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
