import numpy as np
import pytest

from measure import count_pair

VDD = 1.08
WAIT = 48e-9
SELECT_0 = (20e-9, 720e-9)
SELECT_1 = 724e-9


def ring(t, windows):
    """A sine OSC whose period is set window by window: [(start, stop, period)]."""
    dt = np.diff(t, prepend=t[0])
    rate = np.zeros_like(t)
    for start, stop, period in windows:
        rate[(t > start) & (t <= stop)] = 1 / period
    phase = np.cumsum(dt * rate)
    return np.where(rate > 0, VDD / 2 * (1 + np.sin(2 * np.pi * phase)), 0.0)


def level(t, start, stop=None):
    on = t > start if stop is None else (t > start) & (t < stop)
    return np.where(on, VDD, 0.0)


def records(period_0, period_1, current_0=250e-6, current_1=250e-6, s=0.85, step=0.01):
    t = np.arange(0, 1.424e-6, 0.05e-9)
    nominal = {
        "scale": t,
        "v(osc)": ring(t, [(SELECT_0[0], SELECT_0[1], period_0), (SELECT_1, 2e-6, period_1)]),
        "v(muxen_0)": level(t, *SELECT_0), "v(muxen_1)": level(t, SELECT_1),
        "v(op0)": np.full_like(t, VDD - current_0 * count_pair.LOAD), "v(on0)": np.full_like(t, VDD),
        "v(op1)": np.full_like(t, VDD - current_1 * count_pair.LOAD), "v(on1)": np.full_like(t, VDD),
        "v(cd_0)": np.full_like(t, 0.50), "v(s_h0)": np.full_like(t, 0.33),
        "v(cd_1)": np.full_like(t, 0.51), "v(s_h1)": np.full_like(t, 0.33),
    }

    t_raised = t[t < 0.72e-6]
    raised_current = current_0 * (1 + step)
    raised = {
        "scale": t_raised,
        "v(osc)": ring(t_raised, [(SELECT_0[0], 1e-6, period_0 * (1 + step) ** (-s))]),
        "v(muxen_0)": level(t_raised, SELECT_0[0]),
        "v(op0)": np.full_like(t_raised, VDD - raised_current * count_pair.LOAD),
        "v(on0)": np.full_like(t_raised, VDD),
    }
    return nominal, raised


def test_cells_on_the_ring_law_have_no_error():
    # cell 1 carries 0.6 % less and its period follows T ~ I^-0.85
    period_1 = 30e-9 * (1 - 0.006) ** (-0.85)
    result = count_pair.measure(*records(30e-9, period_1, current_1=250e-6 * (1 - 0.006)), VDD, WAIT)
    assert result["sens_s"] == pytest.approx(0.85, rel=1e-3)
    # probe 8 periods = 120 half reference periods, M = floor(6800 / 120) = 56
    assert result["periods_m"] == 56
    assert result["count_0"] == pytest.approx(2 * 250e6 * 56 * 30e-9, rel=1e-5)
    assert result["pair_err_counts"] < 0.005
    assert result["cd_s_0_v"] == pytest.approx(0.17)
    assert result["cd_s_1_v"] == pytest.approx(0.18)


def test_a_count_off_the_law_is_its_error_and_twice_is_twice():
    expected = 2 * 250e6 * 56 * 30e-9
    one = count_pair.measure(*records(30e-9, 30e-9 * (1 + 0.5 / expected)), VDD, WAIT)
    two = count_pair.measure(*records(30e-9, 30e-9 * (1 + 1.0 / expected)), VDD, WAIT)
    assert one["pair_err_signed"] == pytest.approx(0.5, abs=0.01)
    assert two["pair_err_counts"] == pytest.approx(2 * one["pair_err_counts"], rel=0.02)


def test_both_orders_give_the_error_its_sign():
    expected = 2 * 250e6 * 56 * 30e-9
    slow = count_pair.measure(*records(30e-9, 30e-9 * (1 + 0.5 / expected)), VDD, WAIT)
    fast = count_pair.measure(*records(30e-9, 30e-9 * (1 - 0.5 / expected)), VDD, WAIT)
    assert slow["pair_err_signed"] > 0 > fast["pair_err_signed"]
    assert slow["pair_err_counts"] == pytest.approx(fast["pair_err_counts"], rel=0.02)


def test_a_record_without_a_load_fails():
    nominal, raised = records(30e-9, 30e-9)
    del nominal["v(on1)"]
    with pytest.raises(count_pair.PairError):
        count_pair.measure(nominal, raised, VDD, WAIT)


def test_a_window_past_its_select_fails():
    # 45 ns periods need 48 + 18 x 45 ns, longer than cell 0's 700 ns select
    with pytest.raises(count_pair.PairError):
        count_pair.measure(*records(45e-9, 45e-9), VDD, WAIT)


def test_a_ring_slower_with_more_current_fails():
    nominal, raised = records(30e-9, 30e-9, s=-0.85)
    with pytest.raises(count_pair.PairError):
        count_pair.measure(nominal, raised, VDD, WAIT)
