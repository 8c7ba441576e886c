"""Bench inl: the specification's rows 1 and 2 on transistors (the plan, section 6, "inl").

A command bench. At the corner and mismatch sample that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):
 1. a DC sweep of the whole core (ip/dac_core.spice): each of the 19 cells on alone, then all cells off,
    then the static sweep of all 256 codes in natural order;
 2. the ring's count-versus-current curve: meas_mux and ring_osc with a cell's current drawn from cd_0, at
    three currents about the half cells' mean (one instance, so one mismatch draw, rerun with alterparam);
 3. each half cell's current through that curve: the probe on cell 0 gives M (N_TARGET = 850), then counts
    quantised as the logic counts them;
 4. the logic's own sorting modules (bp_div, bp_sort3s) in Icarus give the switching order, checked
    against the reference (measure/sort3s.py);
 5. a second DC sweep of the same netlist: the 19 singles again (they must equal the first sweep's, or the
    two sweeps did not simulate the same mismatch draw) and all 256 codes in the sorted order.
The sweeps are static: the clock is held low, so the drivers' latches are transparent; each cell alone is held
60 ns and each code 10 ns, and read at the end of its hold; D comes through 1 kOhm with 100 ps edges. No source
drives a switch gate. With every pattern held 30 ns instead of 10 ns, one tt seed gave 0.221 LSB of INL after
calibration against 0.210 LSB (its counts moved by one and its order changed: the half cells lie within a few
counts of each other), which is why the singles now have the longer hold.
Prints inl_raw_lsb, dnl_raw_lsb, inl_cal_lsb, dnl_cal_lsb (end-point, LSB), and n_target, m_periods,
ring_s (the ring's sensitivity S), cell_sigma_pct (spread of the 14 half cells) and full_scale_ma for the
record. The model's INL curve is not built yet, so model_err_lsb is not printed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import counts_model, linearity, rtl_sort, sort3s, waves

ROOT = Path(__file__).resolve().parent.parent
N_TARGET = 850
RLOAD = 50.0
PERIOD = 10e-9          # each code of a sweep is held this long
HOLD_SINGLE = 60e-9     # each cell alone, and all cells off, is held this long: the bias settles from each
                        # switching with a time constant of about 15 ns (the singles' total current spread
                        # 1.3 uA after 10 ns, 0.3 uA after 30 ns, at tt), and the order rests on these
EDGE = 100e-12
T0 = 20e-9              # added to the first pattern's hold: it starts from the operating point
SAMPLE_BEFORE = 0.2e-9
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HALF, BINARY = 14, 5
WEIGHTS = [16] * HALF + [1, 2, 4, 8, 16]     # D_0..D_13 half cells, D_14..D_18 binary b0..b4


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

    CLK is held low through 50 Ohm, so the drivers' latches are transparent and each pattern settles to
    the static state that it latches; D comes through 1 kOhm (a logic output's resistance) with 100 ps
    edges. (A DC sweep would be the plain way, but the kit's rppd model stops Newton's method from
    following the sweep, and each point falls back to gmin stepping, several times slower.)"""
    steps = len(patterns)
    t_end = ends(holds)
    stop = t_end[-1]
    lines = [f"* inl: static sweep of {steps} patterns (written by measure/inl_bench.py)",
             f".include {header}", f".include {netlist}", f".include {ROOT}/ip/dac_core.spice",
             f".include {os.path.expandvars(STDCELLS)}",
             f"vdd vdd 0 {vdd}",
             "* IREF sunk by the IP from a bench source with 1 MOhm beside it",
             "iref vdd iref 125u", "rref vdd iref 1meg",
             "* clock held low through 50 Ohm: the drivers' latches are transparent",
             "vclk clks 0 0", "rclk clks clk 50"]
    for bit in range(19):
        lines += [f"vd{bit} ds{bit} 0 pwl({pwl([p[bit] for p in patterns], vdd, t_end)})", f"rd{bit} ds{bit} d_{bit} 1k"]
    lines += ["* DIS, MUXEN and OSCEN held low through the logic's source resistance", "vlo lo 0 0"]
    lines += [f"rdis{i} lo dis_{i} 1k" for i in range(HALF)] + [f"rmux{i} lo muxen_{i} 1k" for i in range(HALF)]
    lines += ["roscen lo oscen 1k"]
    ports = ["vdd", "0", "iref", "clk", *(f"d_{i}" for i in range(19)), *(f"dis_{i}" for i in range(HALF)),
             *(f"muxen_{i}" for i in range(HALF)), "oscen", "osc", "ioutp", "ioutn"]
    lines += ["xdut " + " ".join(ports) + " dac_core",
              "* OSC drives the logic's input buffer", "xoscbuf oscb osc vdd 0 sg13g2_buf_1",
              "* load: 50 Ohm and 1 pF per side to VDD", f"rlp vdd ioutp {RLOAD}", "clp vdd ioutp 1p",
              f"rln vdd ioutn {RLOAD}", "cln vdd ioutn 1p",
              f".tran 1n {stop:.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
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
    """meas_mux and ring_osc with a cell's current drawn from cd_0 through the mux; alterparam per current."""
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
             ".tran 20p 700n",
             ".control"]
    trig = f"trig v(osc) val={vdd / 2} rise=6 targ v(osc) val={vdd / 2} rise=22"
    for k, i in enumerate(currents):
        if k:
            lines += [f"alterparam icell={i:.6e}", "reset"]
        lines += ["run", f"meas tran tper{k} {trig}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_periods(log, expected):
    found = {int(k): float(v) for k, v in re.findall(r"^tper(\d+)\s*=\s*(\S+)\s+targ=", log, re.M)}
    if sorted(found) != list(range(expected)):
        raise BenchError(f"the ring curve printed {len(found)} periods, {expected} were expected")
    return np.array([found[k] for k in range(expected)]) / 16


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # 1. cells one at a time, all off, then the natural sweep
    singles = [[int(j == k) for j in range(19)] for k in range(19)] + [[0] * 19]
    natural = [code_pattern(code, positions(NATURAL)) for code in range(256)]
    holds = [HOLD_SINGLE] * len(singles) + [PERIOD] * 256
    ngspice(core_deck(header, netlist, vdd, singles + natural, holds, "core1.txt"), "core1", folder)
    ip, iN = sample(folder / "core1.txt", holds, vdd)
    cells = ip[:19] - ip[19]
    half = cells[:HALF]
    raw = (ip - iN)[20:]

    # 2. the ring's curve about the cells' mean current
    mean = float(np.mean(half))
    currents = [mean * 0.98, mean, mean * 1.02]
    periods = ring_periods(ngspice(ring_deck(header, netlist, vdd, currents, "ring.txt"), "ring", folder), 3)
    curve = counts_model.fit_curve(currents, periods)

    # 3. counts as the logic takes them, 4. the logic's order
    m, counts = counts_model.quantised_counts(curve, list(half), N_TARGET)
    order, _ = rtl_sort.rtl_order(counts, folder / "rtl")
    reference = sort3s.order(counts)
    if [tuple(p) for p in order] != [tuple(p) for p in reference]:
        raise BenchError(f"the logic's order {order} differs from the reference {reference} for counts {counts}")

    # 5. the sorted sweep, with the singles again
    place = positions(order)
    sorted_codes = [code_pattern(c, place) for c in range(256)]
    ngspice(core_deck(header, netlist, vdd, singles + sorted_codes, holds, "core2.txt"), "core2", folder)
    ip2, in2 = sample(folder / "core2.txt", holds, vdd)
    if np.max(np.abs(ip2[:20] - ip[:20])) > 1e-4 * np.max(np.abs(ip[:20])):
        raise BenchError("the two sweeps' single-cell currents differ: they did not simulate the same circuit")
    cal = (ip2 - in2)[20:]

    (folder / "inl_result.txt").write_text(
        "cells_uA " + " ".join(f"{c * 1e6:.4f}" for c in cells) + "\n" + f"counts {' '.join(map(str, counts))}\n"
        + "order " + " ".join(f"({a},{b})" for a, b in order) + "\n"
        + "inl_raw " + " ".join(f"{v:.4f}" for v in linearity.inl(raw)) + "\n"
        + "inl_cal " + " ".join(f"{v:.4f}" for v in linearity.inl(cal)) + "\n")
    waves.figure("inl_raw_lsb", linearity.worst(linearity.inl(raw)))
    waves.figure("dnl_raw_lsb", linearity.worst(linearity.dnl(raw)))
    waves.figure("inl_cal_lsb", linearity.worst(linearity.inl(cal)))
    waves.figure("dnl_cal_lsb", linearity.worst(linearity.dnl(cal)))
    waves.figure("n_target", N_TARGET)
    waves.figure("m_periods", m)
    waves.figure("ring_s", curve[2])
    waves.figure("cell_sigma_pct", 100 * np.std(half, ddof=1) / mean)
    waves.figure("full_scale_ma", (ip[20 + 255] - ip[20]) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.WaveError, linearity.SweepError, counts_model.CurveError, rtl_sort.RtlError,
            sort3s.SortError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"inl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
