import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import counts_model, linearity, model_params, model_sweep, rtl_sort, sort3s, waves

ROOT = Path(__file__).resolve().parent.parent
N_TARGET = 850
RLOAD = 50.0
EDGE = 100e-12
T0 = 20e-9              # added to the first pattern, which starts from the operating point
SAMPLE_BEFORE = 0.2e-9

# Holds are set by the bias recovery after each switching, not by the output pole. At tt, seed 1, a
# code read after 6 ns differs from one read after 10 ns by at most 0.004 LSB of the differential
# output, and a half cell read after 30 ns from one read after 60 ns by 0.0012 LSB.
HOLD_CODE = 6e-9
HOLD_SINGLE = 30e-9

# Accuracy of the bench: a change to how it simulates is taken only if the counts and the order stay the
# same and no LSB figure moves by more than 0.002 LSB, at tt and at ss_cold, seed 1. reltol=1e-3 (after the
# header's 1e-4) and trtol=40 pass it and take 40 % and 12 % of the sweeps' Newton iterations. The time
# points sit in the first ns after D moves, so a longer maximum step or shorter holds save little. KLU is
# left out: with the drawn array's coupling capacitors it took ten times the Newton iterations.
CORE_OPTIONS = ".option reltol=1e-3 trtol=40"
MAX_STEP = 1e-9
RING_STEP = 50e-12      # against 20 ps: periods 0.05 % shorter, S 0.4 % higher, at tt
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HALF, BINARY, CODES = 14, 5, 256
OFF = HALF              # the all-off pattern follows the 14 half cells in the first sweep
SHARED_CODES = 32       # codes that switch the binary cells alone
SAME_DRAW_LSB = 0.01    # largest difference of a shared code between the sweeps

# The codes below SHARED_CODES have the same pattern in both orders, so the sorted sweep takes them from the
# natural sweep. It starts at code 30, so that code 31 is reached by the same step as in the natural sweep,
# and codes 30 and 31 check that both decks simulate the same draw. Code 31 reached from code 0 reads 0.03 LSB
# apart, still settling from the larger step.
SORTED_SWEEP = [SHARED_CODES - 2, SHARED_CODES - 1, *range(SHARED_CODES, CODES)]


class BenchError(RuntimeError):
    """A simulation that failed or printed something this bench can't read."""


def ngspice(deck, name, folder):
    """Run one deck in folder; fail on any error line or a non-zero exit."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|[Tt]imestep too small|simulation\(s\) aborted|failed!", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {bad[:3]}; see {folder / (name + '.log')}")
    return log


def ends(holds):
    """The end of each pattern's hold: pattern 0 from 0 to T0 + holds[0], pattern k from ends[k-1]."""
    return T0 + np.cumsum(np.asarray(holds, float))


def pwl(levels, vdd, t_end):
    """A PWL text for one D input: levels[k] is its value for pattern k, held until t_end[k]; it changes
    at t_end[k - 1] with EDGE edges."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_end[k - 1]
            points += [(t, levels[k - 1] * vdd), (t + EDGE, levels[k] * vdd)]
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def core_deck(header, netlist, vdd, patterns, holds, outfile):
    """The whole core, each 19-bit pattern (D_0..D_18) held for its time in holds.

    CLK is held low through 50 Ohm, so the drivers' latches are transparent. A DC sweep would be the
    plain way, but the kit's rppd model stops Newton's method from following it and every point falls
    back to gmin stepping."""
    t_end = ends(holds)
    lines = [f"* inl: static sweep of {len(patterns)} patterns (written by measure/inl_bench.py)",
             f".include {header}", f".include {netlist}", f".include {ROOT}/ip/dac_core.spice",
             f".include {os.path.expandvars(STDCELLS)}",
             f"vdd vdd 0 {vdd}",
             "iref vdd iref 125u", "rref vdd iref 1meg",
             "vclk clks 0 0", "rclk clks clk 50"]
    for bit in range(19):
        lines += [f"vd{bit} ds{bit} 0 pwl({pwl([p[bit] for p in patterns], vdd, t_end)})", f"rd{bit} ds{bit} d_{bit} 1k"]
    lines += ["vlo lo 0 0"]
    lines += [f"rdis{i} lo dis_{i} 1k" for i in range(HALF)] + [f"rmux{i} lo muxen_{i} 1k" for i in range(HALF)]
    lines += ["roscen lo oscen 1k"]
    ports = ["vdd", "0", "iref", "clk", *(f"d_{i}" for i in range(19)), *(f"dis_{i}" for i in range(HALF)),
             *(f"muxen_{i}" for i in range(HALF)), "oscen", "osc", "ioutp", "ioutn"]
    lines += ["xdut " + " ".join(ports) + " dac_core",
              "xoscbuf oscb osc vdd 0 sg13g2_buf_1",
              f"rlp vdd ioutp {RLOAD}", "clp vdd ioutp 1p",
              f"rln vdd ioutn {RLOAD}", "cln vdd ioutn 1p",
              CORE_OPTIONS, ".save v(ioutp) v(ioutn)",
              f".tran 1n {t_end[-1]:.4e} 0 {MAX_STEP:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {outfile} v(ioutp) v(ioutn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample(wave_file, holds, vdd):
    """(I into IOUTP, I into IOUTN) of each pattern, read SAMPLE_BEFORE before the next one starts."""
    w = waves.read_wrdata(wave_file)
    when = ends(holds) - SAMPLE_BEFORE
    ip = (vdd - waves.value_at(w["scale"], w["v(ioutp)"], when)) / RLOAD
    iN = (vdd - waves.value_at(w["scale"], w["v(ioutn)"], when)) / RLOAD
    return ip, iN


def code_pattern(code, position):
    """D_0..D_18 for a code, position[i] being half cell i's pair's place in the switching order."""
    msb = code >> 5
    return [int(position[i] < msb) for i in range(HALF)] + [(code >> j) & 1 for j in range(BINARY)]


def positions(order):
    """Each half cell's pair's place in the switching order (0 = first to switch on)."""
    place = [None] * HALF
    for k, (a, b) in enumerate(order):
        place[a] = place[b] = k
    if None in place:
        raise BenchError(f"the order {order} does not hold every half cell once")
    return place


NATURAL = [(2 * j, 2 * j + 1) for j in range(7)]


def ring_deck(header, netlist, vdd, currents, outfile):
    """meas_mux and ring_osc with a cell's current drawn from cd_0 through the mux; alterparam per current.

    The first current must be the lowest. Its run takes 700 ns, and the faster rings of the others stop 10 ns
    after its last measured edge, which leaves their time steps and periods exactly as in a full run."""
    if currents[0] != min(currents):
        raise BenchError(f"the ring curve's first current {currents[0]:.4g} A is not its lowest")
    lines = [f"* inl: the ring's count-versus-current curve (written by measure/inl_bench.py)",
             f".include {header}", f".include {netlist}", f".include {os.path.expandvars(STDCELLS)}",
             f"vdd vdd 0 {vdd}", f".param icell={currents[0]:.6e}",
             "* the measured cell's current, drawn from its cascode drain, and the other 13 mux inputs idle",
             "icell cd0 0 {icell}",
             *(f"rcd{i} cd{i} 0 100meg" for i in range(1, HALF)),
             f"vmux1 mh 0 {vdd}", "rmux0 mh m0 1k", "vlo lo 0 0",
             *(f"rmux{i} lo m{i} 1k" for i in range(1, HALF)),
             f"voscen osce 0 pwl(0 0 2n 0 2.1n {vdd})", "roscen osce oscen 1k",
             "xmux " + " ".join([f"cd{i}" for i in range(HALF)] + [f"m{i}" for i in range(HALF)]) + " meas 0 meas_mux",
             "xring vdd 0 meas oscen osc ring_osc", "xoscbuf oscb osc vdd 0 sg13g2_buf_1",
             ".save v(osc)",
             f".tran 20p 700n 0 {RING_STEP:.4g}",
             ".control"]
    trig = f"trig v(osc) val={vdd / 2} rise=6 targ v(osc) val={vdd / 2} rise=22"
    lines += ["run", f"meas tran tper0 {trig}",
              f"meas tran ring_end when v(osc)={vdd / 2} rise=22", "let ring_end = ring_end + 10n",
              "set ring_stop = $&ring_end"]
    for k, i in enumerate(currents[1:], 1):
        lines += [f"alterparam icell={i:.6e}", "reset", f"tran 20p $ring_stop 0 {RING_STEP:.4g}",
                  f"meas tran tper{k} {trig}"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_periods(log, expected):
    found = {int(k): float(v) for k, v in re.findall(r"^tper(\d+)\s*=\s*(\S+)\s+targ=", log, re.M)}
    if sorted(found) != list(range(expected)):
        raise BenchError(f"the ring curve printed {len(found)} periods, {expected} were expected")
    return np.array([found[k] for k in range(expected)]) / 16


def first_sweep(ip, i_n):
    """(half cells' currents, natural sweep's IOUTP current, its differential current) of the first sweep."""
    ip, i_n = np.asarray(ip, float), np.asarray(i_n, float)
    if ip.shape != (OFF + 1 + CODES,) or i_n.shape != ip.shape:
        raise BenchError(f"the first sweep has {ip.shape} samples, {OFF + 1 + CODES} were expected")
    codes = slice(OFF + 1, None)
    return ip[:HALF] - ip[OFF], ip[codes], (ip - i_n)[codes]


def second_sweep(ip, i_n, natural_diff):
    """The sorted order's differential current at every code: the codes of SORTED_SWEEP from the sorted
    sweep, the others from the natural sweep, once the codes that both hold match."""
    ip, i_n = np.asarray(ip, float), np.asarray(i_n, float)
    codes = np.array(SORTED_SWEEP)
    if ip.shape != codes.shape or i_n.shape != ip.shape:
        raise BenchError(f"the second sweep has {ip.shape} samples, {len(codes)} were expected")
    diff = ip - i_n
    lsb = abs(natural_diff[-1] - natural_diff[0]) / (CODES - 1)
    shared = codes < SHARED_CODES
    apart = np.abs(diff[shared] - natural_diff[codes[shared]]) / lsb
    if np.max(apart) > SAME_DRAW_LSB:
        code = int(codes[shared][np.argmax(apart)])
        raise BenchError(f"code {code} reads {np.max(apart):.3g} LSB apart in the two sweeps: they did not simulate "
                         "the same circuit")
    full = np.array(natural_diff, float)
    full[codes[~shared]] = diff[~shared]
    return full


def binary_cells(natural_diff):
    """The binary cells' currents from the natural sweep's differential output. A cell moved from IOUTN to
    IOUTP raises IOUTP - IOUTN by twice its current. IOUTP alone is read inside the common-mode tail that
    follows each switching, which the difference cancels."""
    diff = np.asarray(natural_diff, float)
    if diff.shape != (CODES,):
        raise BenchError(f"the natural sweep has {diff.shape} samples, {CODES} were expected")
    cells = (diff[[1 << k for k in range(BINARY)]] - diff[0]) / 2
    if not np.all(np.isfinite(cells)) or np.any(cells <= 0):
        raise BenchError(f"the binary cells read {cells}: each must raise the differential output")
    return cells


def window_phases(seed):
    """Where each count window starts within a half reference period: the probe's, then cells 0..13."""
    return np.random.default_rng(seed).random(HALF + 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ["SIGNOFF_SEED"])

    # HALF CELLS ALONE, ALL OFF, NATURAL SWEEP
    singles = [[int(j == k) for j in range(19)] for k in range(HALF)] + [[0] * 19]
    natural = [code_pattern(code, positions(NATURAL)) for code in range(CODES)]
    holds = [HOLD_SINGLE] * len(singles) + [HOLD_CODE] * CODES
    ngspice(core_deck(header, netlist, vdd, singles + natural, holds, "core1.txt"), "core1", folder)
    first = sample(folder / "core1.txt", holds, vdd)
    half, natural_ip, raw = first_sweep(*first)

    # RING CURVE ABOUT THE CELLS' MEAN
    mean = float(np.mean(half))
    currents = [mean * 0.98, mean, mean * 1.02]
    periods = ring_periods(ngspice(ring_deck(header, netlist, vdd, currents, "ring.txt"), "ring", folder), 3)
    curve = counts_model.fit_curve(currents, periods)

    # COUNTS AND THE LOGIC'S ORDER
    phases = window_phases(seed)
    m, counts = counts_model.quantised_counts(curve, list(half), N_TARGET, phases)
    order, _ = rtl_sort.rtl_order(counts, folder / "rtl")
    reference = sort3s.order(counts)
    if [tuple(p) for p in order] != [tuple(p) for p in reference]:
        raise BenchError(f"the logic's order {order} differs from the reference {reference} for counts {counts}")

    # SORTED SWEEP
    place = positions(order)
    sorted_codes = [code_pattern(c, place) for c in range(CODES)]
    code_holds = [HOLD_CODE] * len(SORTED_SWEEP)
    swept = [sorted_codes[c] for c in SORTED_SWEEP]
    ngspice(core_deck(header, netlist, vdd, swept, code_holds, "core2.txt"), "core2", folder)
    cal = second_sweep(*sample(folder / "core2.txt", code_holds, vdd), raw)

    # MODEL AT THE SAME CELLS AND ORDER
    model = model_sweep.run(folder / "model", model_sweep.differential_cells(*first), curve, natural + sorted_codes)
    model_raw, model_cal = linearity.inl(model[:CODES]), linearity.inl(model[CODES:])
    model_err = model_sweep.inl_gap([model[:CODES], model[CODES:]], [raw, cal])

    binary = binary_cells(raw)
    (folder / "inl_result.txt").write_text(
        "cells_uA " + " ".join(f"{c * 1e6:.4f}" for c in [*half, *binary]) + "\n"
        + "window_phases " + " ".join(f"{p:.4f}" for p in phases) + "\n"
        + f"counts {' '.join(map(str, counts))}\n"
        + "order " + " ".join(f"({a},{b})" for a, b in order) + "\n"
        + "inl_raw " + " ".join(f"{v:.4f}" for v in linearity.inl(raw)) + "\n"
        + "inl_cal " + " ".join(f"{v:.4f}" for v in linearity.inl(cal)) + "\n"
        + "model_raw " + " ".join(f"{v:.4f}" for v in model_raw) + "\n"
        + "model_cal " + " ".join(f"{v:.4f}" for v in model_cal) + "\n")
    waves.figure("inl_raw_lsb", linearity.worst(linearity.inl(raw)))
    waves.figure("dnl_raw_lsb", linearity.worst(linearity.dnl(raw)))
    waves.figure("inl_cal_lsb", linearity.worst(linearity.inl(cal)))
    waves.figure("dnl_cal_lsb", linearity.worst(linearity.dnl(cal)))
    waves.figure("model_err_lsb", model_err)
    waves.figure("n_target", N_TARGET)
    waves.figure("m_periods", m)
    waves.figure("ring_s", curve[2])
    waves.figure("cell_sigma_pct", 100 * np.std(half, ddof=1) / mean)
    waves.figure("full_scale_ma", (natural_ip[-1] - natural_ip[0]) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.WaveError, linearity.SweepError, counts_model.CurveError, rtl_sort.RtlError,
            sort3s.SortError, model_sweep.SweepRunError, model_params.ParameterError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"inl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
