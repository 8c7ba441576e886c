"""Two review cases of the logic, run in Icarus on bp_top (benches/logic_cases_tb.sv).

    python3 benches/logic_cases.py [WORKDIR]

Prints exactly two figures:
  partial_m_err = N   review case 1 (partial calibration reuses the stored M): windows counted over
                      another M than the stored one (or the probe's), counts off their window, and
                      each other failed check of the case (a refused run that ran, a changed M, ...).
  b2b_order_err = N   review case 2 (count-port writes one a clock, then a partial run): pair
                      positions of the LUT that differ from measure.sort3s on the 14 counts read
                      back through the port, over three runs (12 writes and M, then CAL_N = 2; 13
                      writes, then CAL_N = 1; a count rewritten while its current is being
                      divided, then CAL_N = 2), plus each failed check of the case.
The counts of the writes are tests/cases/logic_b2b_counts.txt. Anything that cannot compile, run or
be parsed exits non-zero, with no figure printed for it.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sort3s  # noqa: E402

RTL = ["bp_div.sv", "bp_sort3s.sv", "bp_meas.sv", "bp_cal.sv", "bp_lut.sv", "bp_top.sv"]
TB = ROOT / "benches" / "logic_cases_tb.sv"
B2B_COUNTS = ROOT / "tests" / "cases" / "logic_b2b_counts.txt"


class CaseError(RuntimeError):
    """A case that could not be compiled, run or read."""


def compile_tb(workdir):
    vvp = Path(workdir) / "logic_cases.vvp"
    sources = [str(TB)] + [str(ROOT / "rtl" / name) for name in RTL]
    run = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources], capture_output=True, text=True)
    if run.returncode != 0 or not vvp.is_file():
        raise CaseError(f"iverilog failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    return vvp


def run_case(vvp, case, *plusargs):
    """{name: value string} of the case's "name = value" lines; "check:" lines go to stderr."""
    run = subprocess.run(["vvp", "-n", str(vvp), f"+case={case}", *plusargs], capture_output=True,
                         text=True, timeout=300)
    if run.returncode != 0 or run.stderr.strip():
        raise CaseError(f"case {case}: vvp failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    found = {}
    for line in run.stdout.splitlines():
        line = line.strip()
        if not line or "$finish called at" in line:
            continue
        if line.startswith("ERROR"):
            raise CaseError(f"case {case}: {line}")
        if line.startswith("check:"):
            print(f"{case}: {line}", file=sys.stderr)
            continue
        name, sep, value = line.partition(" = ")
        if not sep or name in found:
            raise CaseError(f"case {case}: unparsed line {line!r}")
        found[name] = value
    return found


def number(found, name, case):
    try:
        return int(found[name])
    except KeyError:
        raise CaseError(f"case {case}: no {name} line") from None
    except ValueError:
        raise CaseError(f"case {case}: {name} is {found[name]!r}, not an integer") from None


def pairs_from_masks(words):
    """The seven pairs, in order, that the eight LUT entries hold (as sets)."""
    masks = [int(w, 16) for w in words]
    if len(masks) != 8 or masks[0] != 0:
        raise CaseError(f"LUT read-back {words} is not eight entries starting at 0")
    pairs = []
    for k in range(7):
        new = masks[k + 1] & ~masks[k]
        if masks[k] & ~masks[k + 1]:
            new = -1
        pairs.append(frozenset(n for n in range(14) if new > 0 and new >> n & 1))
    return pairs


def b2b_errors(found):
    errors = 0
    for tag in ("b2b_a", "b2b_b", "b2b_c"):
        try:
            counts = [int(w) for w in found[f"{tag}_counts"].split()]
            words = found[f"{tag}_masks"].split()
        except (KeyError, ValueError):
            raise CaseError(f"case b2b: {tag} counts or masks missing or garbled") from None
        reference = [frozenset(p) for p in sort3s.order(counts)]
        got = pairs_from_masks(words)
        bad = sum(1 for g, r in zip(got, reference) if g != r)
        if bad:
            print(f"b2b: {tag}: LUT pairs {[sorted(g) for g in got]}, reference "
                  f"{[sorted(r) for r in reference]}", file=sys.stderr)
        errors += bad
    return errors


def main(argv):
    if len(argv) > 1:
        print("usage: python3 benches/logic_cases.py [WORKDIR]", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as tmp:
        workdir = Path(argv[0]) if argv else Path(tmp)
        workdir.mkdir(parents=True, exist_ok=True)
        try:
            vvp = compile_tb(workdir)
            partial = run_case(vvp, "partial")
            partial_err = number(partial, "partial_m_err", "partial")
            words = []
            for line in B2B_COUNTS.read_text().splitlines():
                words += line.split("#", 1)[0].split()
            if len(words) != 13 or not all(w.isdigit() for w in words):
                raise CaseError(f"{B2B_COUNTS}: want 13 counts (cells 1..13)")
            plain = workdir / "b2b_counts.txt"
            plain.write_text(" ".join(words) + "\n")
            b2b = run_case(vvp, "b2b", f"+counts={plain}")
            b2b_err = b2b_errors(b2b) + number(b2b, "b2b_fail", "b2b")
        except (CaseError, sort3s.SortError, OSError, subprocess.SubprocessError) as error:
            print(f"logic_cases: {error}", file=sys.stderr)
            return 1
    print(f"partial_m_err = {partial_err}")
    print(f"b2b_order_err = {b2b_err}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
