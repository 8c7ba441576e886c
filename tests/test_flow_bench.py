import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402
from measure.flow_reports import FlowError  # noqa: E402
from test_flow_reports import SYNTH_STAT, path  # noqa: E402

ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"


def lay_out(work, setup=None, hold=None, drc="", log=ROUTE_LOG):
    setup = setup or {"slow": [-0.1e-9, 0.3e-9], "fast": [0.5e-9]}
    hold = hold or {"slow": [0.2e-9], "fast": [0.05e-9, 0.1e-9]}
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    timing = work / "timing"
    for folder in (reports, logs, timing):
        folder.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "synth_stat.txt").write_text(SYNTH_STAT)
    (logs / "5_2_route.log").write_text(log)
    for kind, slacks in (("setup", setup), ("hold", hold)):
        for corner, values in slacks.items():
            checks = [path(v, kind="max" if kind == "setup" else "min") for v in values]
            (timing / f"{kind}_{corner}.json").write_text(json.dumps({"checks": checks}))
    d_paths = [path(1e-9, latency=0.3e-9), path(1e-9, end="D[0]", latency=0.38e-9)]
    (timing / "d_slow.json").write_text(json.dumps({"checks": d_paths}))
    for corner in flow.CORNERS:
        (timing / f"electrical_{corner}.rpt").write_text("")


def test_figures_of_a_run(tmp_path):
    lay_out(tmp_path)
    found, route, paths = flow.figures(tmp_path)
    assert found["route_violations"] == 0
    assert found["flip_flops"] == 557 and found["cell_area_um2"] == pytest.approx(101584.287)
    assert found["setup_slack_ns"] == pytest.approx(-0.1)
    assert found["hold_slack_ns"] == pytest.approx(0.05)
    assert found["d_clock_latency_ns"] == pytest.approx(0.38)
    assert (paths["setup"][1], paths["hold"][1]) == ("slow", "fast")


def test_figures_with_the_corners_swapped(tmp_path):
    lay_out(tmp_path, setup={"slow": [0.5e-9], "fast": [-0.1e-9, 0.3e-9]},
            hold={"slow": [0.05e-9, 0.1e-9], "fast": [0.2e-9]})
    found, _, paths = flow.figures(tmp_path)
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (pytest.approx(-0.1), pytest.approx(0.05))
    assert (paths["setup"][1], paths["hold"][1]) == ("fast", "slow")


def test_route_markers_and_antenna_nets_add_up(tmp_path):
    drc = "violation type: Short\n\tsrcs: net1 net2\n"
    log = "[INFO DRT-0199]   Number of violations = 1.\n[INFO ANT-0002] Found 2 net violations.\n"
    lay_out(tmp_path, drc=drc, log=log)
    assert flow.figures(tmp_path)[0]["route_violations"] == 3


def test_report_that_disagrees_with_the_router_fails(tmp_path):
    lay_out(tmp_path, log=ROUTE_LOG.replace("= 0.", "= 4."))
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_missing_corner_report_fails(tmp_path):
    lay_out(tmp_path)
    (tmp_path / "timing" / "hold_fast.json").unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_missing_synthesis_report_fails(tmp_path):
    lay_out(tmp_path)
    (tmp_path / "reports" / flow.DESIGN / "synth_stat.txt").unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)
