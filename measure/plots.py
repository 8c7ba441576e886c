import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import model_figures, settle, waves  # noqa: E402

USAGE = "usage: python3 -m measure.plots SIGNOFF_FOLDER RUN_LABEL [OUT_FOLDER]"
SIZE = (6.4, 3.6)
DPI = 90


class PlotError(ValueError):
    """A run folder that lacks what a plot needs."""


def read_result(path):
    """The lines of an inl_result.txt as arrays of numbers (pairs kept as text)."""
    result = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            result[words[0]] = np.array([float(w) for w in words[1:]])
        except ValueError:
            result[words[0]] = words[1:]
    for name in ("inl_raw", "inl_cal"):
        if name not in result or len(result[name]) != 256:
            raise PlotError(f"{path}: no 256-code {name} line")
    return result


def worst_inl_run(folder):
    """The inl run folder with the largest INL after calibration."""
    runs = sorted(Path(folder, "spec", "inl").glob("*/inl_result.txt"))
    if not runs:
        raise PlotError(f"{folder}: no inl run with an inl_result.txt")
    return max(runs, key=lambda p: np.max(np.abs(read_result(p)["inl_cal"]))).parent


def plot_inl(run, label, out):
    result = read_result(run / "inl_result.txt")
    codes = np.arange(256)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    for name, colour, text in (("raw", "tab:red", "before calibration"), ("cal", "tab:blue", "after calibration")):
        inl = result[f"inl_{name}"]
        top.plot(codes, inl, colour, lw=0.9, label=text)
        bottom.plot(codes[1:], np.diff(inl), colour, lw=0.9, label=text)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Static sweep on transistors, {run.name.replace('_', ' ')} ({label})", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "inl_dnl.png", dpi=DPI)
    plt.close(figure)


def plot_settle(run, label, out):
    data = waves.read_wrdata(run / "settle.dat")
    t, clk, d, vdiff = (data[k] for k in ("scale", "v(clk)", "v(d_0)", "vdiff"))
    single, toggled, _, _, falls = settle.latching_edges(t, clk, d)
    period = settle.clock_period(falls)
    figure, axis = plt.subplots(figsize=SIZE)
    for edge, text in ((single, "from rest"), (toggled, "after full-rate toggling")):
        step = settle.step_response(t, vdiff, edge, period)
        final = settle.period_mean(t, vdiff, step["quiet_start"], period)
        window = (t >= edge - 1e-9) & (t <= edge + 8e-9)
        axis.plot((t[window] - edge) * 1e9, (vdiff[window] - final) / settle.LSB_DIFF, lw=0.9,
                  label=f"{text}: {step['settle_ns']:.2f} ns")
    axis.axhspan(-0.5, 0.5, color="0.85")
    axis.set_ylim(-4, 4)
    axis.set_xlabel("time from the latching CLK edge (ns)")
    axis.set_ylabel("error from final value (LSB)")
    axis.set_title(f"Full-scale step 0 to 255, {run.name.replace('_', ' ')} ({label})", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "settle.png", dpi=DPI)
    plt.close(figure)


def read_lines(path):
    """{key: [lines of numbers after the key]} of a file of 'key numbers...' lines."""
    lines = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            lines.setdefault(words[0], []).append(np.array([float(w) for w in words[1:]]))
        except ValueError:
            continue
    return lines


def plot_draws(run, label, out):
    result = read_lines(run / "model_result.txt")
    if "inl_before" not in result or "inl_after" not in result:
        raise PlotError(f"{run}: model_result.txt has no inl_before and inl_after lines")
    before, after = result["inl_before"][0], result["inl_after"][0]
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(0, max(before.max(), after.max()) * 1.05, 40)
    axis.hist(before, bins, color="tab:red", alpha=0.6, label=f"before, median {np.median(before):.3f} LSB")
    axis.hist(after, bins, color="tab:blue", alpha=0.6, label=f"after, median {np.median(after):.3f} LSB")
    axis.set_xlabel("end-point INL (LSB)")
    axis.set_ylabel("draws")
    axis.set_title(f"INL over {len(before)} mismatch draws on the model, {run.name.replace('_', ' ')} ({label})",
                   fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_draws.png", dpi=DPI)
    plt.close(figure)


def plot_spectrum(run, label, out):
    tones = {}
    for line in (run / "draws.txt").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == "tone":
            tones[int(words[1])] = np.array([float(w) for w in words[2:]])
    if not tones:
        raise PlotError(f"{run}: draws.txt has no tone record")
    sfdr = {k: model_figures.sfdr_dbc(v) for k, v in tones.items()}
    worst = min(sfdr, key=sfdr.get)
    y = tones[worst] - tones[worst].mean()
    power = np.abs(np.fft.rfft(y)) ** 2
    db = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    freq = np.arange(len(power)) * 250.0 / len(y)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(freq[1:], db[1:], lw=0.6)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"Calibrated model, tone at bin {model_figures.TONE_BIN} of {len(y)}, draw {worst}: "
                   f"SFDR {sfdr[worst]:.1f} dBc, {run.name.replace('_', ' ')} ({label})", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=DPI)
    plt.close(figure)


def plot_ring(run, label, out):
    params = read_lines(run / "model_params.txt")
    if "ring" not in params:
        raise PlotError(f"{run}: model_params.txt has no ring line")
    t0, i0, s = params["ring"][0]
    currents = i0 * np.linspace(0.9, 1.1, 41)
    periods = t0 * (currents / i0) ** (-s)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(currents, 1e3 / periods, lw=1.0, label=f"T = T0 (I / I0)^-S, S = {s:.3f}")
    axis.set_xlabel("measured cell current (uA)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title(f"Ring oscillator against the cell's current, {run.name.replace('_', ' ')} ({label})",
                   fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "ring.png", dpi=DPI)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        raise SystemExit(USAGE)
    folder, label = Path(argv[0]), argv[1]
    out = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parent.parent / "doc"
    plot_inl(worst_inl_run(folder), label, out)
    settle_run = folder / "spec" / "settle" / "ss_cold"
    if not (settle_run / "settle.dat").is_file():
        raise PlotError(f"{settle_run}: no settle.dat")
    plot_settle(settle_run, label, out)
    model_run = folder / "spec" / "model" / "tt"
    plot_draws(model_run, label, out)
    plot_spectrum(model_run, label, out)
    plot_ring(model_run, label, out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, waves.WaveError, KeyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
