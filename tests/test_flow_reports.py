import json

import pytest

from measure import flow_reports
from measure.flow_reports import FlowError

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal1.b
\tsrcs: net7 PIN/VSS
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer Metal1
"""


def path(slack, start="u_lut.d_reg_3_/Q", end="D[3]", latency=0.35e-9, kind="max"):
    """One check as OpenSTA's report_checks -format json writes it, times in seconds."""
    return {
        "type": "output_delay", "path_group": "CLK", "path_type": kind,
        "startpoint": start, "endpoint": end, "source_clock": "CLK", "source_clock_edge": "rise",
        "source_clock_path": [
            {"instance": "", "cell": "bp_top", "pin": "CLK", "arrival": 0.0, "slew": 0.0},
            {"instance": "clkbuf_0_CLK", "cell": "sg13g2_buf_8", "pin": "clkbuf_0_CLK/X", "arrival": 0.1e-9},
            {"instance": "u_lut.d_reg_3_", "cell": "sg13g2_dfrbpq_1", "pin": "u_lut.d_reg_3_/CLK",
             "arrival": latency, "slew": 5e-11},
        ],
        "source_path": [
            {"pin": start, "arrival": latency + 0.3e-9, "slew": 5e-11},
            {"pin": end, "arrival": latency + 0.9e-9, "slew": 8e-11},
        ],
        "target_clock": "CLK", "target_clock_edge": "fall",
        "data_arrival_time": latency + 0.9e-9, "crpr": 0.0, "margin": 0.0,
        "required_time": latency + 0.9e-9 + slack, "slack": slack,
    }


def report(*paths):
    return json.dumps({"checks": list(paths)})


def test_drc_markers_counted():
    assert flow_reports.drc_violations(DRC) == 2
    assert flow_reports.drc_violations("") == 0


def test_drc_report_with_an_unknown_line_fails():
    with pytest.raises(FlowError):
        flow_reports.drc_violations(DRC + "Segmentation fault\n")


def test_antenna_takes_the_last_check():
    log = "[INFO ANT-0002] Found 3 net violations.\nrepair\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow_reports.antenna_violations(log) == 0
    assert flow_reports.antenna_violations(log.replace("Found 0", "Found 2")) == 2


def test_antenna_check_missing_fails():
    with pytest.raises(FlowError):
        flow_reports.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_worst_slack_in_ns_either_corner():
    slow = flow_reports.read_checks(report(path(-1.5e-10), path(2e-10)), "slow")
    fast = flow_reports.read_checks(report(path(0.5e-10, end="D[4]")), "fast")
    slack, corner, worst = flow_reports.worst({"slow": slow, "fast": fast})
    assert (slack, corner, worst["endpoint"]) == (pytest.approx(-0.15), "slow", "D[3]")
    slack, corner, worst = flow_reports.worst({"slow": fast, "fast": slow})
    assert (slack, corner) == (pytest.approx(-0.15), "fast")


def test_clock_latency_of_the_launching_register():
    assert flow_reports.clock_latency(path(1e-10, latency=0.35e-9)) == pytest.approx(0.35)
    early = path(1e-10, latency=0.2e-9)
    early["source_clock_path"][0]["arrival"] = 0.05e-9
    assert flow_reports.clock_latency(early) == pytest.approx(0.15)


def test_clock_latency_without_the_clock_network_fails():
    bare = path(1e-10)
    del bare["source_clock_path"]
    with pytest.raises(FlowError):
        flow_reports.clock_latency(bare)
    bare["source_clock_path"] = [{"pin": "CLK", "arrival": 0.0}]
    with pytest.raises(FlowError):
        flow_reports.clock_latency(bare)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    report(),
    report(path(1e-10))[:-20],
    report(path(1e-10)).replace('"slack": 1e-10', '"slack": "INF"'),
    report(path(1e-10)).replace('"slack": 1e-10', '"slack": Infinity'),
    json.dumps({"checks": [{"slack": 1e-10}]}),
])
def test_garbled_or_empty_timing_report_fails(text):
    with pytest.raises(FlowError):
        flow_reports.read_checks(text, "setup_slow.json")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow_reports.worst({})


def test_router_count_is_the_last_iteration():
    log = ("[INFO DRT-0199]   Number of violations = 6525.\n[INFO DRT-0199]   Number of violations = 12.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_reports.router_violations(log) == 0
    assert flow_reports.router_violations(log.replace("= 0.", "= 3.")) == 3
    with pytest.raises(FlowError):
        flow_reports.router_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_electrical_violators_counted():
    text = ("max fanout\n\nPin                                   Limit Fanout  Slack\n"
            "---------------------------------------------------------\n"
            "clkbuf_0_lut_clk/X                        8     16     -8 (VIOLATED)\n"
            "place12/X                                 8      9     -1 (VIOLATED)\n")
    assert flow_reports.electrical_violations(text) == 2
    assert flow_reports.electrical_violations("") == 0


SYNTH_STAT = """
=== bp_top ===

     7703 1.02E+05 cells
      735  6667.92   sg13g2_a21oi_1
      554 2.71E+04   sg13g2_dfrbpq_1
        3  1.9E+02   sg13g2_sdfrbpq_1
      546 1.49E+04   sg13g2_dlhrq_1
        2   58.06   sg13g2_dlygate4sd3_1
       44  1.2E+03   sg13g2_lgcp_1
   Chip area for module '\\bp_top': 101584.287000
"""


def test_synthesis_cells_known_answer():
    found = flow_reports.synthesis_cells(SYNTH_STAT)
    assert found == {"flip_flops": 557, "latches": 546, "clock_gates": 44, "cell_area_um2": 101584.287}


def test_synthesis_delay_cells_are_not_latches():
    found = flow_reports.synthesis_cells(SYNTH_STAT.replace("546 1.49E+04   sg13g2_dlhrq_1", "1 1 sg13g2_inv_1"))
    assert found["latches"] == 0 and found["flip_flops"] == 557


@pytest.mark.parametrize("text", ["", SYNTH_STAT.replace("bp_top': 101584.287000", "other': 5"),
                                  SYNTH_STAT.replace("sg13g2_dfrbpq_1", "sg13g2_inv_2").replace("sg13g2_sdfrbpq_1", "sg13g2_inv_4")])
def test_garbled_synthesis_report_fails(text):
    with pytest.raises(FlowError):
        flow_reports.synthesis_cells(text)
