import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from measure import sort3s

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "sort3s_run.sv", ROOT / "benches" / "file_reads.svh", ROOT / "rtl" / "bp_file.sv", ROOT / "rtl" / "bp_div.sv",
           ROOT / "rtl" / "bp_sort3s.sv", ROOT / "rtl" / "bp_lut.sv"]

# bp_top and its modules, and the kit's Verilog for its clock gates
LOGIC = ["bp_file", "bp_div", "bp_meas", "bp_sort3s", "bp_lut", "bp_cal", "bp_top"]
KIT_VERILOG = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
PAIR = re.compile(r"\((\d+),(\d+)\)")
KNOWN = ("order", "masks", "div_cycles", "sort_cycles")


class RtlError(RuntimeError):
    """The logic's bench did not compile, did not run, or printed something unexpected."""


def kit_libraries():
    """iverilog arguments that take the kit's cells as libraries (-l), so that only the cells
    instantiated are elaborated."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RtlError("PDK_ROOT is not set: the clock gates and latches come from the kit's Verilog")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    args = []
    for name in KIT_VERILOG:
        if not (kit / name).is_file():
            raise RtlError(f"{kit / name}: missing")
        args += ["-l", str(kit / name)]
    return args


def logic_sources():
    """iverilog arguments for bp_top: the RTL, then the kit's cells as libraries."""
    return [str(ROOT / "rtl" / f"{name}.sv") for name in LOGIC] + kit_libraries()


def compile_bench(workdir):
    """Compile the bench into workdir once; returns the .vvp path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "sort3s_run.vvp"
    newest = max(p.stat().st_mtime for p in SOURCES)
    if vvp.is_file() and vvp.stat().st_mtime >= newest:
        return vvp
    for src in SOURCES:
        if not src.is_file():
            raise RtlError(f"{src}: missing")
    run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(vvp),
                          *[str(src) for src in SOURCES if src.suffix == ".sv"], *kit_libraries()],
                         capture_output=True, text=True)
    if run.returncode != 0 or not vvp.is_file():
        raise RtlError(f"iverilog failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    return vvp


def parse(text):
    """{name: value} from the bench's output; anything unexpected fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or re.match(r"^\S+:\d+: \$finish called at", line):
            continue
        if line.startswith("ERROR"):
            raise RtlError(f"the bench reports: {line}")
        name, sep, value = line.partition(" = ")
        if not sep or name not in KNOWN:
            raise RtlError(f"unparsed line from the bench: {line!r}")
        if name in found:
            raise RtlError(f"{name} printed twice")
        if name == "order":
            pairs = PAIR.findall(value)
            if len(pairs) != 7 or PAIR.sub("", value).strip():
                raise RtlError(f"order line not seven pairs: {line!r}")
            found[name] = [(int(a), int(b)) for a, b in pairs]
        elif name == "masks":
            words = value.split()
            if len(words) != 8 or not all(re.fullmatch(r"[0-9a-fA-F]{4}", w) for w in words):
                raise RtlError(f"masks line not eight 4-digit hex words: {line!r}")
            found[name] = [int(w, 16) for w in words]
        else:
            if not value.strip().isdigit():
                raise RtlError(f"not a count: {line!r}")
            found[name] = int(value)
    for name in KNOWN:
        if name not in found:
            raise RtlError(f"the bench printed no {name} line")
    return found


def rtl_run(counts, workdir):
    """All that the bench prints, parsed."""
    counts = sort3s.check_counts(counts)
    workdir = Path(workdir)
    vvp = compile_bench(workdir)
    cfile = workdir / "counts.txt"
    cfile.write_text(" ".join(str(c) for c in counts) + "\n")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+counts={cfile}"], capture_output=True,
                         text=True, timeout=60)
    if run.returncode != 0:
        raise RtlError(f"vvp failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    if run.stderr.strip():
        raise RtlError(f"vvp wrote to stderr:\n{run.stderr}")
    return parse(run.stdout)


def rtl_order(counts, workdir):
    """(order, masks) that the logic gives for the 14 counts."""
    found = rtl_run(counts, workdir)
    return found["order"], found["masks"]


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m measure.rtl_sort COUNTS_FILE [WORKDIR]", file=sys.stderr)
        return 2
    counts = sort3s.read_counts(argv[0])
    with tempfile.TemporaryDirectory() as tmp:
        order, masks = rtl_order(counts, argv[1] if len(argv) == 2 else tmp)
    print("order = " + " ".join(f"({a},{b})" for a, b in order))
    print("masks = " + " ".join(f"{m:04x}" for m in masks))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
