import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import counts_model, inl_bench, linearity, model_figures, model_params, rtl_sort, waves

ROOT = Path(__file__).resolve().parent.parent
RLOAD = 50.0
EDGE = 100e-12
STDCELLS = inl_bench.STDCELLS
MODEL = [ROOT / "model" / "bp_model_tb.sv", ROOT / "model" / "bp_dac_model.sv"]

N_TARGET = inl_bench.N_TARGET
DRAWS = 200
TONES = 20
FIRST_HOLD = 50e-9      # the first pattern starts from the operating point
HOLD = 30e-9
HOLD_IREF = 100e-9      # VBN's filter is about 20 ns
SAMPLE_BEFORE = 0.2e-9
MAX_STEP = 1e-9
CORE_OPTIONS = ".option trtol=20"
SHIFT = 0.1             # V the full-scale output is raised by, to give the cells' output conductance
IREF = 125e-6
IREF_STEP = 0.01

# The step is latched by the falling edge at 18.525 ns, after four clock periods from the operating
# point. Each side's response is kept for 20 ns: at tt the full-scale step's residual 20 ns after its
# edge is 0.005 LSB (settle bench), and the model takes the response as settled past its table.
PERIOD = 4e-9
STEP_LAUNCH = 16.825e-9
STEP_EDGE = 18.525e-9
STEP_TABLE = 50e-12
STEP_LENGTH = 20e-9
STEP_MAX = 50e-12

HALF, CELLS = model_params.HALF, model_params.CELLS
SINGLES = HALF + 1 + 5              # each cell alone, the all-off pattern after the half cells
FULL, SHIFTED, RAISED = SINGLES, SINGLES + 1, SINGLES + 2


class BenchError(RuntimeError):
    """A simulation that failed or printed something this bench can't read."""


# DECKS
def static_patterns():
    """(patterns, holds): the half cells alone, all off, the binary cells alone, then all on three
    times (as it is, with its output raised by SHIFT, with IREF raised by IREF_STEP)."""
    alone = [[int(j == k) for j in range(CELLS)] for k in range(CELLS)]
    patterns = alone[:HALF] + [[0] * CELLS] + alone[HALF:] + [[1] * CELLS] * 3
    holds = [FIRST_HOLD] + [HOLD] * (len(patterns) - 2) + [HOLD_IREF]
    return patterns, holds


def ends(holds):
    return np.cumsum(np.asarray(holds, float))


def level_pwl(low, high, start, stop):
    """low, high from start to stop, then low again, with EDGE edges."""
    return f"pwl(0 {low:.6g} {start:.6e} {low:.6g} {start + EDGE:.6e} {high:.6g} {stop:.6e} {high:.6g} " \
           f"{stop + EDGE:.6e} {low:.6g})"


def drive_lines(vdd, d_sources):
    """The core's inputs: D through 1 kOhm from its sources, DIS, MUXEN and OSCEN low through 1 kOhm."""
    lines = [f"vd{bit} ds{bit} 0 {source}" for bit, source in enumerate(d_sources)]
    lines += [f"rd{bit} ds{bit} d_{bit} 1k" for bit in range(CELLS)]
    lines += ["vlo lo 0 0"] + [f"rdis{i} lo dis_{i} 1k" for i in range(HALF)]
    lines += [f"rmux{i} lo muxen_{i} 1k" for i in range(HALF)] + ["roscen lo oscen 1k"]
    return lines


def core_lines(header, netlist):
    ports = ["vdd", "0", "iref", "clk", *(f"d_{i}" for i in range(CELLS)), *(f"dis_{i}" for i in range(HALF)),
             *(f"muxen_{i}" for i in range(HALF)), "oscen", "osc", "ioutp", "ioutn"]
    return [f".include {header}", f".include {netlist}", f".include {ROOT}/ip/dac_core.spice",
            f".include {os.path.expandvars(STDCELLS)}",
            "xdut " + " ".join(ports) + " dac_core", "xoscbuf oscb osc vdd 0 sg13g2_buf_1"]


def static_deck(header, netlist, vdd, outfile):
    """The core with CLK held low, so the latches are transparent, through the static patterns. IOUTP's
    load returns to ldp, a source above VDD that raises the output for the SHIFTED pattern."""
    patterns, holds = static_patterns()
    t_end = ends(holds)
    d_sources = [f"pwl({inl_bench.pwl([p[bit] for p in patterns], vdd, t_end)})"
                 for bit in range(CELLS)]
    lines = [f"* model: cell currents, output conductance and gm/I (written by measure/model_bench.py)",
             *core_lines(header, netlist),
             f"vdd vdd 0 {vdd}",
             f"iref vdd iref {level_pwl(IREF, IREF * (1 + IREF_STEP), t_end[RAISED - 1], t_end[-1] + 1e-9)}",
             "rref vdd iref 1meg",
             "vclk clks 0 0", "rclk clks clk 50",
             *drive_lines(vdd, d_sources),
             f"vshift ldp vdd {level_pwl(0, SHIFT, t_end[SHIFTED - 1], t_end[SHIFTED])}",
             f"rlp ldp ioutp {RLOAD}", "clp ldp ioutp 1p",
             f"rln vdd ioutn {RLOAD}", "cln vdd ioutn 1p",
             CORE_OPTIONS, ".save v(ioutp) v(ioutn) v(ldp) v(xdut.vbn)",
             f".tran 1n {t_end[-1]:.4e} 0 {MAX_STEP:.4g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
             f"wrdata {outfile} v(ioutp) v(ioutn) v(ldp) v(xdut.vbn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(header, netlist, vdd, outfile):
    """The core clocked at 250 MHz through 50 Ohm, every D rising 0.3 ns after a rising edge: code 0 to
    255, latched at STEP_EDGE."""
    rise = f"pwl(0 0 {STEP_LAUNCH:.6e} 0 {STEP_LAUNCH + EDGE:.6e} {vdd})"
    lines = [f"* model: full-scale step response (written by measure/model_bench.py)",
             *core_lines(header, netlist),
             f"vdd vdd 0 {vdd}",
             f"iref vdd iref {IREF:.6g}", "rref vdd iref 1meg",
             f"vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)", "rclk clks clk 50",
             *drive_lines(vdd, [rise] * CELLS),
             f"rlp vdd ioutp {RLOAD}", "clp vdd ioutp 1p",
             f"rln vdd ioutn {RLOAD}", "cln vdd ioutn 1p",
             ".save v(ioutp) v(ioutn)",
             f".tran 10p {STEP_EDGE + STEP_LENGTH + PERIOD + 0.5e-9:.4e} 0 {STEP_MAX:.4g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
             f"wrdata {outfile} v(ioutp) v(ioutn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READINGS
def static_readings(wave_file, vdd):
    """{single, off, full, shifted, raised, vout, vbn} from the static sweep: IOUTP's current at the end
    of each pattern, the output voltages of the two full-scale patterns, VBN at the last two."""
    w = waves.read_wrdata(wave_file)
    patterns, holds = static_patterns()
    when = ends(holds) - SAMPLE_BEFORE
    at = {name: waves.value_at(w["scale"], w[name], when) for name in ("v(ioutp)", "v(ldp)", "v(xdut.vbn)")}
    ip = (at["v(ldp)"] - at["v(ioutp)"]) / RLOAD
    single = np.concatenate([ip[:HALF], ip[HALF + 1:SINGLES]])
    return {"single": single, "off": ip[HALF], "full": ip[FULL], "shifted": ip[SHIFTED], "raised": ip[RAISED],
            "vout": (at["v(ioutp)"][FULL], at["v(ioutp)"][SHIFTED]),
            "vbn": (at["v(xdut.vbn)"][FULL], at["v(xdut.vbn)"][RAISED])}


def step_readings(wave_file, vdd):
    """(rise, fall) tables: IOUTP takes the step onto it, IOUTN loses it."""
    w = waves.read_wrdata(wave_file)
    t = w["scale"]
    return model_params.step_tables(t, (vdd - w["v(ioutp)"]) / RLOAD, (vdd - w["v(ioutn)"]) / RLOAD,
                                    STEP_EDGE, PERIOD, STEP_TABLE, STEP_LENGTH)


# ICARUS
def run_draws(folder, params, seed):
    """The testbench's output for DRAWS draws, the first TONES with a tone."""
    vvp = folder / "model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, MODEL), *rtl_sort.logic_sources()],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed ({build.returncode}); see {folder / 'iverilog.log'}")
    seeds = np.random.default_rng(seed).integers(1, 2 ** 31 - 1, DRAWS)
    (folder / "seeds.txt").write_text("\n".join(map(str, seeds)) + "\n")
    (folder / "tone.txt").write_text("\n".join(map(str, model_figures.tone_codes())) + "\n")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}", f"+draws={DRAWS}", f"+tones={TONES}",
                          f"+n_target={N_TARGET}", f"+seeds={folder / 'seeds.txt'}", f"+tone={folder / 'tone.txt'}"],
                         capture_output=True, text=True, timeout=1800)
    (folder / "draws.txt").write_text(run.stdout)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"vvp failed ({run.returncode}): {(run.stdout + run.stderr)[-400:]}")
    return run.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # A run without mismatch samples gets no seed, and its draws then come from seed 1.
    seed = int(os.environ["SIGNOFF_SEED"] or 1)

    # CELLS, OUTPUT CONDUCTANCE, GM/I
    inl_bench.ngspice(static_deck(header, netlist, vdd, "static.txt"), "static", folder)
    r = static_readings(folder / "static.txt", vdd)
    gout = model_params.output_conductance((r["full"], r["shifted"]), r["vout"])
    cells = model_params.cell_currents(r["single"], r["off"], r["full"], gout, RLOAD)
    gm_i = model_params.gm_over_i((r["full"], r["raised"]), r["vbn"])

    # UNIT SIGMA FROM THE KIT
    mismatch = model_params.kit_mismatch(Path(os.environ["PDK_ROOT"]) / model_params.KIT_MISMATCH)
    width, length = model_params.unit_size(Path(netlist).read_text())
    sigma = model_params.unit_sigma(gm_i, width, length, mismatch)

    # RING CURVE
    mean = float(np.mean(cells[:HALF]))
    currents = [mean * 0.98, mean, mean * 1.02]
    periods = inl_bench.ring_periods(inl_bench.ngspice(inl_bench.ring_deck(header, netlist, vdd, currents, "ring.txt"),
                                                       "ring", folder), 3)
    curve = counts_model.fit_curve(currents, periods)

    # STEP RESPONSE
    inl_bench.ngspice(step_deck(header, netlist, vdd, "step.txt"), "step", folder)
    rise, fall = step_readings(folder / "step.txt", vdd)

    # DRAWS
    params = folder / "model_params.txt"
    model_params.write(params, cells, sigma, 1, gout, RLOAD, curve, STEP_TABLE, rise, fall)
    draws = model_figures.parse(run_draws(folder, params, seed), DRAWS, TONES)
    bad = [k for k, d in enumerate(draws) if d["cal"] != "done"]
    if bad:
        raise BenchError(f"the calibration of draws {bad[:10]} ended in {draws[bad[0]]['cal']}")
    ratio, before, after = model_figures.inl_ratio([d["before"] for d in draws], [d["after"] for d in draws])
    sfdr = [model_figures.sfdr_dbc(d["tone"]) for d in draws[:TONES]]
    sfdr_worst, sfdr_median = model_figures.worst_sfdr([d["tone"] for d in draws[:TONES]])

    (folder / "model_result.txt").write_text(
        "inl_before " + " ".join(f"{linearity.worst(linearity.inl(d['before'])):.4f}" for d in draws) + "\n"
        + "inl_after " + " ".join(f"{linearity.worst(linearity.inl(d['after'])):.4f}" for d in draws) + "\n"
        + "sfdr_dbc " + " ".join(f"{v:.2f}" for v in sfdr) + "\n")
    waves.figure("inl_ratio", ratio)
    waves.figure("inl_before_median_lsb", before)
    waves.figure("inl_after_median_lsb", after)
    waves.figure("sfdr_dbc", sfdr_worst)
    waves.figure("sfdr_median_dbc", sfdr_median)
    waves.figure("sigma_unit_pct", 100 * sigma)
    waves.figure("gm_over_i", gm_i)
    waves.figure("gout_ppm_per_v", 1e6 * gout)
    waves.figure("ring_s", curve[2])
    waves.figure("n_target", N_TARGET)
    waves.figure("draws", DRAWS)
    waves.figure("cal_cycles_max", max(d["cycles"] for d in draws))
    waves.figure("full_scale_ma", 1e3 * float(np.sum(cells)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, inl_bench.BenchError, model_params.ParameterError, model_figures.DrawError,
            waves.WaveError, linearity.SweepError, counts_model.CurveError, rtl_sort.RtlError,
            KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
