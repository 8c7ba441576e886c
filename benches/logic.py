import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_cases  # noqa: E402
from logic_cases import CaseError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rtl_sort, sort3s  # noqa: E402

TB = ROOT / "benches" / "logic_tb.sv"
MODEL = ROOT / "model" / "bp_dac_model.sv"
NOMINAL = ROOT / "tests" / "cases" / "logic_model.txt"
USAGE = "usage: python3 benches/logic.py [WORKDIR]"

# CASES
# (case, cell, {key: values} changed from the nominal parameters, tags whose LUT is compared with the reference)
DEAD, SLOW, STRONG = 5, 9, 4
CASES = [
    ("full", None, {}, ["full"]),
    ("no_edge", DEAD, {"cells_ua": (DEAD, 1e-4)}, []),
    ("overflow", SLOW, {"cells_ua": (SLOW, 100.0)}, []),
    ("outlier", STRONG, {"cells_ua": (STRONG, 325.0)}, []),
    ("cal_n", None, {}, []),
    ("no_m", None, {}, []),
    ("start_in_run", None, {}, []),
    ("reset_in_run", None, {}, ["reset"]),
    ("l1", None, {}, ["l1"]),
    ("l5", None, {}, ["l5"]),
    ("c2", None, {}, ["c2"]),
    ("c3", None, {}, ["c3a", "c3b"]),
    ("f2", None, {}, ["f2"]),
]
KEYS = ("cells_ua", "sigma_unit", "seed", "gout_per_v", "rload_ohm", "ring", "ring_stop", "step_ps", "rise", "fall")


# MODEL PARAMETERS
def read_parameters(path):
    """{key: line} of a model parameter file, one line a key, every key present once."""
    lines = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] not in KEYS or words[0] in lines:
            raise CaseError(f"{path}: unknown or repeated key in {line!r}")
        lines[words[0]] = line
    missing = [key for key in KEYS if key not in lines]
    if missing:
        raise CaseError(f"{path}: no {', '.join(missing)}")
    cells = lines["cells_ua"].split()[1:]
    try:
        if len(cells) != 19 or not all(float(word) > 0 for word in cells):
            raise ValueError
    except ValueError:
        raise CaseError(f"{path}: cells_ua must give 19 positive currents") from None
    return lines


def variant(lines, changes):
    """The parameter file's text with one cell current of cells_ua changed, as (cell, uA)."""
    lines = dict(lines)
    for key, (cell, value) in changes.items():
        words = lines[key].split()
        words[1 + cell] = repr(value)
        lines[key] = " ".join(words)
    return "\n".join(lines[key] for key in KEYS) + "\n"


# ICARUS
def compile_tb(workdir, testbench=None):
    vvp = Path(workdir) / "logic.vvp"
    try:
        sources = [str(testbench or TB), str(MODEL)] + rtl_sort.logic_sources()
    except rtl_sort.RtlError as error:
        raise CaseError(str(error)) from None
    run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(vvp), *sources], capture_output=True, text=True)
    if run.returncode != 0 or not vvp.is_file():
        raise CaseError(f"iverilog failed ({run.returncode}):\n{logic_cases.compiler_messages(run.stdout + run.stderr)}")
    return vvp


def run_case(vvp, workdir, lines, case, cell, changes):
    params = Path(workdir) / f"model_{case}.txt"
    params.write_text(variant(lines, changes))
    args = [f"+model_params={params}"] + ([f"+cell={cell}"] if cell is not None else [])
    return logic_cases.run_case(vvp, case, *args)


# FIGURES
def case_failures(found, case, tags):
    """The case's own failed checks, and the LUT pair positions that differ from the reference on the
    counts read back."""
    errors = logic_cases.number(found, "failures", case)
    for tag in tags:
        try:
            counts = [int(word) for word in found[f"{tag}_counts"].split()]
            words = found[f"{tag}_masks"].split()
        except (KeyError, ValueError):
            raise CaseError(f"case {case}: {tag} counts or masks missing or garbled") from None
        errors += logic_cases.order_errors(counts, words)
    return errors


def reset_figures(found):
    """unknown_outputs and reset_value_err of the reset case, each a count."""
    figures = {name: logic_cases.number(found, name, "reset") for name in ("unknown_outputs", "reset_value_err")}
    if figures["unknown_outputs"] > 61:
        raise CaseError(f"case reset: {figures['unknown_outputs']} unknown bits, but bp_top has 61 outputs")
    return figures


def figures(vvp, workdir, lines):
    failures = 0
    for case, cell, changes, tags in CASES:
        found = run_case(vvp, workdir, lines, case, cell, changes)
        bad = case_failures(found, case, tags)
        if bad:
            print(f"logic: case {case}: {bad} failures", file=sys.stderr)
        failures += bad
    return {"failures": failures, **reset_figures(run_case(vvp, workdir, lines, "reset", None, {}))}


def main(argv, testbench=None, nominal=NOMINAL):
    if len(argv) > 1:
        print(USAGE, file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as tmp:
        workdir = Path(argv[0]) if argv else Path(tmp)
        try:
            workdir.mkdir(parents=True, exist_ok=True)
            lines = read_parameters(nominal)
            found = figures(compile_tb(workdir, testbench), workdir, lines)
        except (CaseError, sort3s.SortError, OSError, subprocess.SubprocessError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
