import pytest

from measure import flow_power
from measure.flow_reports import FlowError

HEADER = "part instances registers internal_w switching_w leakage_w total_w\n"
TABLE = HEADER + "free 900 36 5.0e-4 1.0e-4 1.0e-5 6.1e-4\ngated 9000 1650 0.0 0.0 2.4e-5 2.4e-5\n"


def test_core_current_from_the_meas_line():
    log = "Circuit: supply\ncore_ma             =  4.37015e+00 from=  2.00000e-08 to=  6.00000e-08\n"
    assert flow_power.core_current(log) == pytest.approx(4.37015)


@pytest.mark.parametrize("log", ["", "idd_ma = 4.37\n", "core_ma = 4.3\ncore_ma = 4.4\n", "core_ma = -1.0\n"])
def test_core_current_missing_twice_or_negative_fails(log):
    with pytest.raises(FlowError):
        flow_power.core_current(log)


def test_parts_and_currents_known_answer():
    parts = flow_power.logic_parts(TABLE)
    assert parts["free"]["registers"] == 36
    assert parts["gated"]["total_w"] == pytest.approx(2.4e-5)
    found = flow_power.figures(4.0, parts)
    assert found["logic_free_est_ma"] == pytest.approx(6.1e-4 / 1.2 * 1e3)      # 0.508 mA, not 1.02
    assert found["logic_gated_est_ma"] == pytest.approx(0.02)
    assert found["idd_ma"] == pytest.approx(4.0 + 0.50833 + 0.02, rel=1e-4)


def test_parts_in_either_order():
    lines = TABLE.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]])
    assert flow_power.logic_parts(swapped) == flow_power.logic_parts(TABLE)


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("part instances", "part cells"),
    HEADER + "free 900 36 5.0e-4 1.0e-4 1.0e-5 6.1e-4\n",                        # no gated part
    TABLE + "free 1 1 0 0 0 0\n",                                               # a part twice
    TABLE.replace("5.0e-4", "five"),
    TABLE.replace("6.1e-4", "9.9e-4"),                                          # does not add up
    TABLE.replace("9000 1650", "9000 0"),                                       # no gated register
    TABLE.replace("2.4e-5 2.4e-5", "2.4e-5"),
])
def test_garbled_table_fails(text):
    with pytest.raises(FlowError):
        flow_power.logic_parts(text)
