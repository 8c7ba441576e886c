import re
from pathlib import Path

import numpy as np
import pytest

from measure import counts

# 250 MHz clock, rising at 2 + 4n ns and falling at 4n ns
RISE = 2.0 + 4.0 * np.arange(200)
FALL = 4.0 * np.arange(1, 200)


def test_periodic_ring_counts_half_periods():
    # 40 MHz ring rising at 0.5 + 25k ns, armed at 10 ns (falling domain at 12 ns)
    osc = 0.5 + 25.0 * np.arange(30)

    # T1 = 25.5 is dropped, so (50.5, 150.5] holds rising edges 54..150 and falling edges 52..148, 25 each
    assert counts.domain_count(RISE, osc, 10.0, 4) == 25
    assert counts.domain_count(FALL, osc, 12.0, 4) == 25
    # 2 * 250 MHz * 4 / 40 MHz = 50 half reference periods, not 25 or 100
    assert counts.expected_count(RISE, FALL, osc, 10.0, 4) == 50


def test_dropped_period_is_left_out():
    # Periods of 25, 30, 20, 30, 20 and 20 ns. Dropping T1 gives the 100 ns window (50.5, 150.5], where
    # keeping it would give the 105 ns window (25.5, 130.5] and a count of 53.
    osc = np.array([25.5, 50.5, 80.5, 100.5, 130.5, 150.5, 170.5, 190.5])
    assert counts.domain_window(RISE, osc, 10.0, 4) == (50.5, 150.5)
    assert counts.expected_count(RISE, FALL, osc, 10.0, 4) == 50


def test_each_domain_counts_its_own_edges():
    # window (51, 53] with the falling edge at 52 only
    osc = np.array([20.0, 51.0, 53.0, 80.0])
    assert counts.domain_count(RISE, osc, 10.0, 1) == 0
    assert counts.domain_count(FALL, osc, 12.0, 1) == 1

    # window (49, 51] with the rising edge at 50 only
    osc = np.array([20.0, 49.0, 51.0, 80.0])
    assert counts.domain_count(RISE, osc, 10.0, 1) == 1
    assert counts.domain_count(FALL, osc, 12.0, 1) == 0


def test_edge_on_the_window_end_counts_and_on_the_start_does_not():
    osc = np.array([20.0, 50.0, 58.0, 80.0])   # T2 on the rising edge at 50, T3 on the one at 58
    assert counts.domain_count(RISE, osc, 10.0, 1) == 2   # 54, 58


def test_rise_before_the_arm_is_not_t1():
    osc = 0.5 + 25.0 * np.arange(30)          # a rise at 0.5 comes before the arm at 10
    shifted = counts.domain_window(RISE, osc, 10.0, 4)
    assert shifted[0] == 50.5

    # rise on the arm edge itself
    osc = np.array([10.0, 30.0, 55.0, 80.0, 105.0])
    assert counts.domain_window(RISE, osc, 10.0, 1) == (55.0, 80.0)


def test_falling_arm_is_the_next_falling_edge():
    assert counts.falling_arm(FALL, 10.0) == 12.0
    assert counts.falling_arm(FALL, 12.0) == 16.0


def test_arm_edge_is_wait_edges_after_the_launch():
    # DIS, MUXEN and OSCEN launched at 6 ns, seen at 6.3 ns past the buffers
    assert counts.arm_edge(RISE, 6.3) == 6.0 + counts.WAIT * 4.0
    assert counts.arm_edge(RISE, 6.3, wait=32) == 6.0 + 32 * 4.0
    assert counts.arm_edge(RISE, 6.3, wait=2) == 14.0


@pytest.mark.parametrize("c0, n_target, m", [(96, 850, 70), (100, 50, 4), (99, 50, 4), (101, 50, 3),
                                              (10, 2047, 127), (2000, 50, 1)])
def test_m_from_probe(c0, n_target, m):
    assert counts.m_from_probe(c0, n_target) == m


@pytest.mark.parametrize("c0, n_target", [(0, 850), (-3, 850), (96, 0), (96.5, 850), (True, 850)])
def test_m_from_garbled_probe_fails(c0, n_target):
    with pytest.raises(counts.CountError):
        counts.m_from_probe(c0, n_target)


def test_too_few_rises_fail():
    with pytest.raises(counts.CountError):
        counts.expected_count(RISE, FALL, [20.0, 45.0, 70.0], 10.0, 4)


@pytest.mark.parametrize("periods", [0, 128, 2.5, -1])
def test_bad_periods_fail(periods):
    with pytest.raises(counts.CountError):
        counts.domain_count(RISE, 0.5 + 25.0 * np.arange(30), 10.0, periods)


def test_unsorted_or_short_edges_fail():
    osc = 0.5 + 25.0 * np.arange(30)
    with pytest.raises(counts.CountError):
        counts.domain_count(RISE[::-1], osc, 10.0, 4)
    with pytest.raises(counts.CountError):
        counts.domain_count(RISE[:20], osc, 10.0, 4)     # the clock record ends inside the window
    with pytest.raises(counts.CountError):
        counts.domain_count(RISE, [np.nan] * 10, 10.0, 4)


def test_edges_from_sampled_waves():
    t = np.arange(0.0, 400.0, 0.01)
    clk = np.where((t - 0.0) % 4.0 < 2.0, 0.0, 1.2)      # rises at 2 + 4n, falls at 4n
    osc = np.where((t - 0.5) % 25.0 < 12.5, 1.2, 0.0)    # rises at 0.5 + 25k
    rise, fall, osc_rises = counts.edges_from_waves(t, clk, osc, 0.6)
    assert np.allclose(rise[:3], [2.0, 6.0, 10.0], atol=0.011)
    assert np.allclose(fall[:3], [4.0, 8.0, 12.0], atol=0.011)
    assert np.allclose(osc_rises[:2], [0.5, 25.5], atol=0.011)
    assert counts.expected_count(rise, fall, osc_rises, rise[2], 4) == 50


def test_wait_matches_bp_cal():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "bp_cal.sv").read_text()
    found = re.search(r"parameter\s+int\s+WAIT\s*=\s*(\d+)", text)
    assert found, "bp_cal.sv declares no WAIT parameter"
    assert int(found.group(1)) == counts.WAIT
