import subprocess
from pathlib import Path

import numpy as np

from measure import linearity, model_params

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "bp_model_sweep_tb.sv", ROOT / "model" / "bp_dac_model.sv"]
RLOAD = 50.0
CODES = 256


class SweepRunError(RuntimeError):
    """The model's sweep did not compile, did not run, or printed something unexpected."""


def mask(pattern):
    """D[18:0] as a number, pattern[i] being D[i]."""
    if len(pattern) != model_params.CELLS or any(bit not in (0, 1) for bit in pattern):
        raise SweepRunError(f"a pattern must be 19 bits of 0 or 1, got {pattern}")
    return sum(bit << i for i, bit in enumerate(pattern))


def parse(text, count):
    """The sweep's differential currents in A; every line must be read."""
    values, reported = None, None
    for line in text.splitlines():
        words = line.split()
        if not words or "$finish called" in line:
            continue
        if words[0] == "sweep" and values is None:
            try:
                values = np.array([float(w) for w in words[1:]]) * 1e-6
            except ValueError:
                raise SweepRunError(f"the sweep line holds a word that is not a number: {line[:80]!r}") from None
        elif words[:2] == ["patterns", "="] and len(words) == 3 and reported is None:
            reported = int(words[2]) if words[2].isdigit() else -1
        else:
            raise SweepRunError(f"unparsed line from the model's sweep: {line[:80]!r}")
    if values is None or reported != count or len(values) != count:
        raise SweepRunError(f"the model's sweep read {reported} patterns and printed "
                            f"{None if values is None else len(values)} values, {count} were sent")
    return values


def differential_cells(ip, i_n):
    """The 19 cell currents in D order from inl's first sweep (the half cells alone, all off, then
    codes 0 to 255 in natural order), each half its step of the differential output. Six ns after a
    code change both sides still carry a common transient of up to 0.5 % of a binary cell, which a
    reading of IOUTP alone takes for current and the differential output does not see."""
    diff = np.asarray(ip, float) - np.asarray(i_n, float)
    half = model_params.HALF
    if diff.shape != (half + 1 + CODES,):
        raise SweepRunError(f"the first sweep has {diff.shape} samples, {half + 1 + CODES} were expected")
    codes = diff[half + 1:]
    cells = np.concatenate([diff[:half] - diff[half], codes[[1 << k for k in range(5)]] - codes[0]]) / 2
    if np.any(cells <= 0):
        raise SweepRunError(f"cell {int(np.argmin(cells))} does not raise the differential output")
    return cells


def run(folder, cells, curve, patterns):
    """Differential output current of the model at each pattern, its cells exactly as given (A, D
    order), no mismatch drawn and no settling. The output conductance is left at zero: in the
    differential output it moves only the gain, to first order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "model_params.txt"
    model_params.write(params, cells, 0.0, 1, 0.0, RLOAD, curve, 1e-12, [0.0, 1.0], [0.0, 1.0])
    (folder / "patterns.txt").write_text("\n".join(str(mask(p)) for p in patterns) + "\n")
    vvp = folder / "model_sweep.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0 or not vvp.is_file():
        raise SweepRunError(f"iverilog failed ({build.returncode}):\n{build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}", f"+patterns={folder / 'patterns.txt'}"],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or done.stderr.strip():
        raise SweepRunError(f"vvp failed ({done.returncode}):\n{(done.stdout + done.stderr)[-400:]}")
    return parse(done.stdout, len(patterns))


def inl_gap(model, transistors):
    """The largest distance in LSB between the model's end-point INL and the transistors', over pairs of
    sweeps of the same codes."""
    if len(model) != len(transistors) or not model:
        raise SweepRunError("the model and the transistors need the same sweeps, one or more")
    return max(linearity.worst(linearity.inl(m) - linearity.inl(t)) for m, t in zip(model, transistors))
