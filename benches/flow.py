import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_reports import (FlowError, antenna_violations, clock_latency, drc_violations,  # noqa: E402
                                  electrical_violations, read_checks, router_violations, synthesis_cells,
                                  worst)

USAGE = "usage: python3 benches/flow.py [WORKDIR]   (default: $SIGNOFF_DIR)"
CORNERS = ("slow", "fast")
DESIGN = "ihp-sg13g2/bp_top/base"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def figures(work):
    """(figures, route counts, worst paths) of a finished flow/run.sh in work."""
    drc = drc_violations(read(work / "reports" / DESIGN / "5_route_drc.rpt"))
    log = read(work / "logs" / DESIGN / "5_2_route.log")
    if router_violations(log) != drc:
        raise FlowError(f"the router counted {router_violations(log)} violations, its report lists {drc}")
    antenna = antenna_violations(log)

    timing = work / "timing"
    setup = worst({c: read_checks(read(timing / f"setup_{c}.json"), f"setup_{c}.json") for c in CORNERS})
    hold = worst({c: read_checks(read(timing / f"hold_{c}.json"), f"hold_{c}.json") for c in CORNERS})
    d_paths = read_checks(read(timing / "d_slow.json"), "d_slow.json")
    latency = max(clock_latency(path) for path in d_paths)
    found = {
        **synthesis_cells(read(work / "reports" / DESIGN / "synth_stat.txt")),
        "route_violations": drc + antenna,
        "setup_slack_ns": setup[0],
        "hold_slack_ns": hold[0],
        "d_clock_latency_ns": latency,
    }

    paths = {"setup": setup, "hold": hold}
    electrical = {c: electrical_violations(read(timing / f"electrical_{c}.rpt")) for c in CORNERS}
    return found, {"drc": drc, "antenna": antenna, "electrical": electrical}, paths


def main(argv):
    where = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if len(argv) > 1 or not where or where.startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    work = Path(where).resolve()
    run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    if run.returncode != 0:
        print(f"flow: flow/run.sh failed ({run.returncode})", file=sys.stderr)
        return 1
    try:
        found, route, paths = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # paths and markers behind the figures
    print(f"routing: {route['drc']} DRC markers, {route['antenna']} antenna nets")
    for corner, count in route["electrical"].items():
        print(f"Liberty slew, capacitance and fanout violators at {corner}: {count}")
    for kind, (slack, corner, path) in paths.items():
        print(f"worst {kind} path at {corner}: slack {slack:.3f} ns, {path['startpoint']} to {path['endpoint']}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
