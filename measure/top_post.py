import os
import sys
from pathlib import Path

import numpy as np

from benches import top_plan as plan
from measure import counts, sort3s, waves

CELLS = [f"h{k}" for k in range(14)] + [f"b{k}" for k in range(5)]
SAMPLE_BEFORE = 0.1e-9      # a settled level is read this long before the next latching edge


class TopError(RuntimeError):
    """A run whose files, levels or edges the figures can't be taken from."""


def logic_level(value, level, what):
    """0 or 1 for a logic node; a level within 10 % of VDD of the threshold is not a logic level."""
    if abs(value - level) < 0.2 * level:
        raise TopError(f"{what} is {value:.3f} V, neither low nor high")
    return int(value > level)


def read_back(t, lev, level):
    """{address: value} of the count port, each read in the middle of its cycle."""
    out = {}
    for cycle, addr in plan.read_cycles():
        when = plan.t_rise(cycle) + plan.PERIOD / 2
        value = 0
        for k in range(11):
            bit = logic_level(float(waves.value_at(t, lev[f"v(rd{k})"], when)[0]), level, f"CNT_RDATA[{k}] at {when:g} s")
            value |= bit << k
        out[addr] = value
    return out


def expected_counts(edges, level, m):
    """{cell: expected count} for cells 0 and 1, from the clock and OSC edges the logic sees."""
    t = edges["scale"]
    rise, fall, osc_rises = counts.edges_from_waves(t, edges["v(lclk)"], edges["v(losc)"], level)
    out = {}
    for cell in (0, 1):
        mux = waves.crossings(t, edges[f"v(muxen_{cell})"], level, "rise")
        if len(mux) != 1:
            raise TopError(f"MUXEN_{cell} rose {len(mux)} times; the run measures each cell once")
        launch = rise[rise <= mux[0]]
        if len(launch) == 0:
            raise TopError(f"no rising CLK edge before MUXEN_{cell} rose")
        t_arm = counts.arm_edge(rise, launch[-1])
        out[cell] = counts.expected_count(rise, fall, osc_rises, t_arm, m)
    return out


def count_error(readback, expected, preload):
    """The largest |read back - expected| over the 14 counts and M."""
    written, m = preload
    want = {**expected, **written, 14: m}
    missing = [addr for addr in range(15) if addr not in want or addr not in readback]
    if missing:
        raise TopError(f"count-port addresses {missing} have no expected or read-back value")
    return max(abs(readback[addr] - want[addr]) for addr in range(15))


def switch_states(t, lev, times, level):
    """{cell: array of +1 (to IOUTP), -1 (to IOUTN), 0 (neither or both)} at the given times."""
    out = {}
    for cell in CELLS:
        gp = waves.value_at(t, lev[f"v(xdut.gp_{cell})"], times) > level
        gn = waves.value_at(t, lev[f"v(xdut.gn_{cell})"], times) > level
        out[cell] = np.where(gp & ~gn, 1, np.where(gn & ~gp, -1, 0))
    return out


def check_calibrated(t, lev, level):
    """The ramp is judged only after a clean calibration: CAL_DONE high, CAL_ERR low as it starts."""
    t_start = plan.t_set(plan.RAMP0)
    done = logic_level(float(waves.value_at(t, lev["v(done)"], t_start)[0]), level, "CAL_DONE")
    err = logic_level(float(waves.value_at(t, lev["v(err)"], t_start)[0]), level, "CAL_ERR")
    if not done or err:
        raise TopError(f"at the first ramp code ({t_start * 1e9:.4g} ns) CAL_DONE is {done} and CAL_ERR is {err}")


def expected_states(code, lut):
    """{cell: +1 or -1}: half cell k on IOUTP when bit k of LUT[CODE[7:5]] is set, binary cell k when
    CODE[k] is set."""
    mask = lut[code >> 5]
    out = {f"h{k}": 1 if mask >> k & 1 else -1 for k in range(14)}
    out.update({f"b{k}": 1 if code >> k & 1 else -1 for k in range(5)})
    return out


def mask_error(states, codes, lut):
    wrong = 0
    for j, code in enumerate(codes):
        want = expected_states(code, lut)
        wrong += sum(int(states[cell][j] != want[cell]) for cell in CELLS)
    return wrong


def ramp_error(vdiff, codes):
    """Largest distance from the end-point line through the first and last codes, in its LSB."""
    vdiff, codes = np.asarray(vdiff, float), np.asarray(codes, float)
    if len(vdiff) != len(codes) or len(codes) < 3:
        raise TopError("the ramp needs a level for each of three codes or more")
    lsb = (vdiff[-1] - vdiff[0]) / (codes[-1] - codes[0])
    if not np.isfinite(lsb) or lsb == 0:
        raise TopError("the ramp has no span")
    return float(np.max(np.abs((vdiff - vdiff[0]) / lsb - (codes - codes[0]))))


def sample_times(fall, cycles):
    """For each cycle: just before the second falling CLK edge after its rising edge (the first
    latches the code; the level is settled before the second)."""
    out = []
    for cycle in cycles:
        later = fall[fall > plan.t_rise(cycle)]
        if len(later) < 2:
            raise TopError(f"the record ends before cycle {cycle}'s code is settled")
        out.append(later[1] - SAMPLE_BEFORE)
    return np.array(out)


def figures(folder, vdd):
    folder = Path(folder)
    level = vdd / 2
    preload = plan.read_preload()
    edges = waves.read_wrdata(folder / "top_edges.dat")
    lev = waves.read_wrdata(folder / "top_levels.dat")
    needed = ["v(lclk)", "v(losc)", "v(muxen_0)", "v(muxen_1)"]
    needed2 = ["v(ioutp)", "v(ioutn)", "v(done)", "v(err)"] + [f"v(rd{k})" for k in range(11)] + \
        [f"v(xdut.{s}_{c})" for c in CELLS for s in ("gp", "gn")]
    for name in needed:
        if name not in edges:
            raise TopError(f"top_edges.dat has no {name}")
    for name in needed2:
        if name not in lev:
            raise TopError(f"top_levels.dat has no {name}")
    t = lev["scale"]
    m = preload[1]
    readback = read_back(t, lev, level)
    expected = expected_counts(edges, level, m)
    count_err = count_error(readback, expected, preload)

    check_calibrated(t, lev, level)

    cnt = [readback[k] for k in range(14)]
    try:
        lut = sort3s.masks(sort3s.order(cnt))
    except sort3s.SortError as error:
        raise TopError(f"the counts read back can't be sorted: {error}") from None
    cycles, codes = zip(*plan.ramp_cycles())
    fall = waves.crossings(edges["scale"], edges["v(lclk)"], level, "fall")
    times = sample_times(fall, cycles)
    states = switch_states(t, lev, times, level)
    mask_err = mask_error(states, codes, lut)
    vdiff = waves.value_at(t, lev["v(ioutp)"], times) - waves.value_at(t, lev["v(ioutn)"], times)
    ramp_err = ramp_error(vdiff, codes)
    return {"ramp_err_lsb": ramp_err, "count_err": count_err, "mask_err": mask_err,
            "count_0": readback[0], "count_1": readback[1], "expected_0": expected[0], "expected_1": expected[1],
            "m_periods": readback[14]}


def main(argv):
    args = argv[1:]
    vdd = os.environ.get("SIGNOFF_VDD")
    if "--vdd" in args:
        i = args.index("--vdd")
        vdd = args[i + 1]
        del args[i:i + 2]
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder or vdd is None:
        print("top_post: give the run folder (or SIGNOFF_DIR) and VDD (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    try:
        values = figures(folder, float(vdd))
    except (TopError, waves.WaveError, counts.CountError, plan.PlanError, ValueError) as error:
        print(f"top_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        waves.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
