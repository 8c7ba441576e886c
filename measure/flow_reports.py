import json
import math
import re


class FlowError(ValueError):
    """A report of the flow that is missing, garbled or says nothing."""


# ROUTING
def drc_violations(text):
    """Markers in the detailed router's DRC report (an empty report is a clean route)."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unexpected line in the DRC report: {line[:80]!r}")
    return count


ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTER = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def antenna_violations(log):
    """Nets that break the antenna rule in the router's last check (the final ANT-0002 line)."""
    found = ANTENNA.findall(log)
    if not found:
        raise FlowError("the routing log has no antenna check")
    return int(found[-1])


def router_violations(log):
    """The detailed router's own count after its last iteration."""
    found = ROUTER.findall(log)
    if not found:
        raise FlowError("the routing log has no violation count")
    return int(found[-1])


def electrical_violations(text):
    """Slew, capacitance and fanout violators in a `report_check_types -violators`."""
    return sum(1 for line in text.splitlines() if line.rstrip().endswith("(VIOLATED)"))


# SYNTHESIS
CELL_LINE = re.compile(r"^\s*(\d+)\s+\S+\s+(sg13g2_\w+)\s*$")
AREA_LINE = re.compile(r"Chip area for (?:top )?module '\\?(\w+)': ([0-9.]+)")
FLIP_FLOP = re.compile(r"sg13g2_s?df\w*_\d+$")
LATCH = re.compile(r"sg13g2_dl[hl]r?q?_\d+$")
CLOCK_GATE = re.compile(r"sg13g2_s?lgcp_\d+$")


def synthesis_cells(text, top="bp_top"):
    """{flip_flops, latches, clock_gates, cell_area_um2} of the top module in a flat synthesis
    statistics report."""
    found = {"flip_flops": 0, "latches": 0, "clock_gates": 0}
    cells = 0
    for line in text.splitlines():
        match = CELL_LINE.match(line)
        if not match:
            continue
        count, name = int(match.group(1)), match.group(2)
        cells += count
        for key, kind in (("flip_flops", FLIP_FLOP), ("latches", LATCH), ("clock_gates", CLOCK_GATE)):
            if kind.match(name):
                found[key] += count
    areas = {name: float(value) for name, value in AREA_LINE.findall(text)}
    if top not in areas:
        raise FlowError(f"the synthesis report gives no area for {top}")
    if cells == 0 or found["flip_flops"] == 0:
        raise FlowError("the synthesis report lists no cells or no flip-flops")
    found["cell_area_um2"] = areas[top]
    return found


# TIMING
def read_checks(text, source):
    """The paths of a `report_checks -format json`, each with its slack in seconds."""
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{source}: not a timing report ({error})") from None
    if not isinstance(checks, list) or not checks:
        raise FlowError(f"{source}: no constrained path")
    for check in checks:
        try:
            slack = float(check["slack"])
            check["startpoint"], check["endpoint"], check["path_type"]
            check["source_path"][0]["arrival"]
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise FlowError(f"{source}: a path without its slack or points ({error})") from None
        if not math.isfinite(slack):
            raise FlowError(f"{source}: slack {slack}")
    return checks


def worst(paths):
    """(slack in ns, corner, path) of the least slack over {corner: [path, ...]}."""
    if not paths:
        raise FlowError("no corner was timed")
    best = None
    for corner, checks in paths.items():
        for check in checks:
            slack = float(check["slack"]) * 1e9
            if best is None or slack < best[0]:
                best = (slack, corner, check)
    return best


def clock_latency(check):
    """Clock arrival at the path's launching register, less the clock's own edge at its source (ns)."""
    points = check.get("source_clock_path")
    if not points or len(points) < 2:
        raise FlowError(f"the path from {check['startpoint']} is reported without its clock network")
    try:
        return (float(points[-1]["arrival"]) - float(points[0]["arrival"])) * 1e9
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"the clock network of {check['startpoint']} has a point without its arrival ({error})") from None
