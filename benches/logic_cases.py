import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rtl_sort, sort3s  # noqa: E402

TB = ROOT / "benches" / "logic_cases_tb.sv"
B2B_COUNTS = ROOT / "tests" / "cases" / "logic_b2b_counts.txt"
USAGE = "usage: python3 benches/logic_cases.py [WORKDIR]"


class CaseError(RuntimeError):
    """A case that could not be compiled, run or read."""


# ICARUS
def compile_tb(workdir, testbench=None):
    vvp = Path(workdir) / "logic_cases.vvp"
    try:
        sources = [str(testbench or TB)] + rtl_sort.logic_sources()
    except rtl_sort.RtlError as error:
        raise CaseError(str(error)) from None
    run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(vvp), *sources], capture_output=True, text=True)
    if run.returncode != 0 or not vvp.is_file():
        raise CaseError(f"iverilog failed ({run.returncode}):\n{compiler_messages(run.stdout + run.stderr)}")
    return vvp


def compiler_messages(text):
    """iverilog's messages without its warnings about the kit's specify blocks, which Icarus ignores."""
    return "\n".join(line for line in text.splitlines() if "sorry: ifnone with an edge-sensitive path" not in line)


def run_case(vvp, case, *plusargs):
    run = subprocess.run(["vvp", "-n", str(vvp), f"+case={case}", *plusargs], capture_output=True,
                         text=True, timeout=300)
    if run.returncode != 0 or run.stderr.strip():
        raise CaseError(f"case {case}: vvp failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    return parse(run.stdout, case)


# OUTPUT OF A CASE
def parse(text, case):
    """{name: value string} of the "name = value" lines. "check:" lines go to stderr."""
    found = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if "$finish called at" in line:
            finished = True
            continue
        if line.startswith("ERROR"):
            raise CaseError(f"case {case}: {line}")
        if line.startswith("check:"):
            print(f"{case}: {line}", file=sys.stderr)
            continue
        name, sep, value = line.partition(" = ")
        if not sep or not name or name in found:
            raise CaseError(f"case {case}: unparsed line {line!r}")
        found[name] = value
    if not finished:
        raise CaseError(f"case {case}: the testbench did not reach $finish")
    return found


def number(found, name, case):
    """A count the testbench printed: a whole number, never negative."""
    try:
        value = found[name]
    except KeyError:
        raise CaseError(f"case {case}: no {name} line") from None
    if not value.isdigit():
        raise CaseError(f"case {case}: {name} is {value!r}, not a count")
    return int(value)


# B2B FIGURE
def pairs_from_masks(words):
    """The seven pairs, in switching order, that the eight LUT entries hold."""
    try:
        masks = [int(word, 16) for word in words]
    except ValueError:
        raise CaseError(f"LUT read-back {words} is not hexadecimal") from None
    if len(masks) != 8 or masks[0] != 0 or any(not 0 <= m < 1 << 14 for m in masks):
        raise CaseError(f"LUT read-back {words} is not eight 14-bit entries starting at 0")
    pairs = []
    for k in range(7):
        # An entry that drops a cell of the one before it holds no pair.
        new = 0 if masks[k] & ~masks[k + 1] else masks[k + 1] & ~masks[k]
        pairs.append(frozenset(n for n in range(14) if new >> n & 1))
    return pairs


def order_errors(counts, words):
    """LUT pair positions that differ from the 3S-CS reference on the same 14 counts."""
    reference = [frozenset(pair) for pair in sort3s.order(counts)]
    got = pairs_from_masks(words)
    bad = sum(1 for g, r in zip(got, reference) if g != r)
    if bad:
        print(f"LUT pairs {[sorted(g) for g in got]}, reference {[sorted(r) for r in reference]}",
              file=sys.stderr)
    return bad


def reference_errors(found, case, tags):
    """LUT pair positions that differ from the reference on the counts read back after each run,
    and the case's own failed checks."""
    errors = 0
    for tag in tags:
        try:
            counts = [int(word) for word in found[f"{tag}_counts"].split()]
            words = found[f"{tag}_masks"].split()
        except (KeyError, ValueError):
            raise CaseError(f"case {case}: {tag} counts or masks missing or garbled") from None
        errors += order_errors(counts, words)
    return errors + number(found, f"{case}_fail", case)


def b2b_errors(found):
    return reference_errors(found, "b2b", ("b2b_a", "b2b_b", "b2b_c"))


def read_b2b_counts(path):
    words = []
    for line in Path(path).read_text().splitlines():
        words += line.split("#", 1)[0].split()
    if len(words) != 13 or not all(word.isdigit() for word in words):
        raise CaseError(f"{path}: want 13 counts (cells 1..13)")
    return [int(word) for word in words]


# BENCH
def figures(vvp, workdir):
    plain = Path(workdir) / "b2b_counts.txt"
    plain.write_text(" ".join(map(str, read_b2b_counts(B2B_COUNTS))) + "\n")
    return {
        "partial_m_err": number(run_case(vvp, "partial"), "partial_m_err", "partial"),
        "b2b_order_err": b2b_errors(run_case(vvp, "b2b", f"+counts={plain}")),
        "resort_err": number(run_case(vvp, "resort"), "resort_err", "resort"),
        "m_on_start_err": number(run_case(vvp, "m_on_start"), "m_on_start_err", "m_on_start"),
        "idle_write_err": number(run_case(vvp, "idle_write"), "idle_write_err", "idle_write"),
        "gate_off_err": number(run_case(vvp, "gate_off"), "gate_off_err", "gate_off"),
        "done_order_err": reference_errors(run_case(vvp, "done_order"), "done_order", ("done_order",)),
        "start_held_err": number(run_case(vvp, "start_held"), "start_held_err", "start_held"),
        "tie_order_err": reference_errors(run_case(vvp, "ties"), "ties", ("ties_a", "ties_b")),
    }


def main(argv, testbench=None):
    if len(argv) > 1:
        print(USAGE, file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as tmp:
        workdir = Path(argv[0]) if argv else Path(tmp)
        try:
            workdir.mkdir(parents=True, exist_ok=True)
            found = figures(compile_tb(workdir, testbench), workdir)
        except (CaseError, sort3s.SortError, OSError, subprocess.SubprocessError) as error:
            print(f"logic_cases: {error}", file=sys.stderr)
            return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
