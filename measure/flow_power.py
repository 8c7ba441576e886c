import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure.flow_reports import FlowError

ROOT = Path(__file__).resolve().parent.parent
LOGIC_VDD = 1.20            # V, the typical Liberty's supply
PARTS = ("free", "gated")
COLUMNS = ["part", "instances", "registers", "internal_w", "switching_w", "leakage_w", "total_w"]
CORE = re.compile(r"^core_ma\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def core_current(log):
    """The deck's core_ma (mA) from its run.log."""
    found = CORE.findall(log)
    if len(found) != 1:
        raise FlowError(f"run.log holds {len(found)} core_ma lines, not one")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"core_ma = {found[0]}")
    return value


def logic_parts(text):
    """{part: {instances, registers, total_w}} of flow/power.tcl's table."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise FlowError("the power table has no header")
    parts = {}
    for fields in lines[1:]:
        if len(fields) != len(COLUMNS) or fields[0] not in PARTS or fields[0] in parts:
            raise FlowError(f"unexpected power table line: {' '.join(fields)[:80]!r}")
        try:
            row = dict(zip(COLUMNS[1:], (float(x) for x in fields[1:])))
        except ValueError:
            raise FlowError(f"unexpected power table line: {' '.join(fields)[:80]!r}") from None
        added = row["internal_w"] + row["switching_w"] + row["leakage_w"]
        if not all(math.isfinite(v) and v >= 0 for v in row.values()):
            raise FlowError(f"power table line out of range: {' '.join(fields)[:80]!r}")
        if abs(added - row["total_w"]) > 1e-3 * row["total_w"] + 1e-12:
            raise FlowError(f"the {fields[0]} part's powers do not add up to its total")
        parts[fields[0]] = row
    missing = [p for p in PARTS if p not in parts]
    if missing:
        raise FlowError(f"the power table lacks the {', '.join(missing)} part")
    if parts["free"]["registers"] == 0 or parts["gated"]["registers"] == 0:
        raise FlowError("the power table has a part without registers: the clock gates were not found")
    return parts


def figures(core_ma, parts):
    free = parts["free"]["total_w"] / LOGIC_VDD * 1e3
    gated = parts["gated"]["total_w"] / LOGIC_VDD * 1e3
    return {"logic_free_est_ma": free, "logic_gated_est_ma": gated, "idd_ma": core_ma + free + gated}


def main(argv):
    where = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if len(argv) > 1 or not where or where.startswith("-"):
        print("usage: python3 -m measure.flow_power [RUNDIR]   (default: $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = Path(where).resolve()
    try:
        core = core_current((work / "run.log").read_text())
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), "--global", str(work / "flow")], cwd=ROOT)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"supply: the flow took {(used.ru_utime + used.ru_stime) / 60:.1f} CPU-minutes (user and system)")
        if run.returncode != 0:
            raise FlowError(f"flow/run.sh failed ({run.returncode})")
        parts = logic_parts((work / "flow" / "timing" / "power_typ.txt").read_text())
    except (FlowError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    found = figures(core, parts)
    print("Logic current is an estimate: OpenROAD's power after global routing, wires estimated from the")
    print("global routes, typical Liberty, code held, both clock gates shut and only the clock toggling.")
    for part in PARTS:
        row = parts[part]
        print(f"logic {part}: {int(row['instances'])} cells, {int(row['registers'])} registers, "
              f"{row['total_w'] * 1e3:.3f} mW")
    print(f"transistors: {core:.4g} mA")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
