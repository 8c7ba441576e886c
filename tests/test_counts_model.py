import numpy as np
import pytest

from measure import counts_model


def test_fit_recovers_a_power_law_and_its_sign():
    i = np.array([240e-6, 250e-6, 260e-6])
    t = 25e-9 * (i / 250e-6) ** -0.95
    t0, i0, s = counts_model.fit_curve(i, t)
    assert s == pytest.approx(0.95, rel=1e-9)
    assert t0 == pytest.approx(25e-9, rel=1e-9)
    assert counts_model.fit_curve(i[::-1], t[::-1])[2] == pytest.approx(0.95, rel=1e-9)


def test_rising_period_with_current_fails():
    with pytest.raises(counts_model.CurveError):
        counts_model.fit_curve([1, 2, 3], [1, 2, 3])


@pytest.mark.parametrize("i,t", [([1.0], [1.0]), ([1, 1], [1, 2]), ([1, -2], [1, 2]), ([1, 2], [1, np.nan])])
def test_bad_curves_fail(i, t):
    with pytest.raises(counts_model.CurveError):
        counts_model.fit_curve(i, t)


def test_probe_and_window_at_40_mhz():
    curve = (25e-9, 250e-6, 1.0)
    # probe 2 * 250 MHz * 8 * 25 ns = 100 half periods, M = floor(8 * 850 / 100) = 68
    m, counts = counts_model.quantised_counts(curve, [250e-6, 250e-6 * 1.01], 850)
    assert m == 68
    assert counts[0] == 850
    assert counts[1] == int(np.floor(850 / 1.01 + 0.5))
    assert counts[1] < counts[0]  # more current, fewer counts


def test_m_is_clamped():
    assert counts_model.probe_m(1, 850) == 127
    assert counts_model.probe_m(10**6, 850) == 1
    with pytest.raises(counts_model.CurveError):
        counts_model.probe_m(0, 850)


def test_window_phase_moves_a_count_by_one():
    """A cell whose window holds 849.6 half periods counts 849 from phase 0.2, 850 from 0.5 on."""
    curve = (25e-9, 250e-6, 1.0)
    current = 250e-6 * 850 / 849.6
    m, counts = counts_model.quantised_counts(curve, [250e-6, current], 850, [0.9, 0.99, 0.2])
    assert m == 68 and counts == [850, 849]
    assert counts_model.quantised_counts(curve, [250e-6, current], 850, [0.9, 0.0, 0.5])[1] == [850, 850]
    assert counts_model.quantised_counts(curve, [250e-6, current], 850)[1] == [850, 850]


def test_probe_phase_sets_m():
    """8 periods of 24.99 ns are 99.96 half periods, counted as 99 or 100, so M = floor(8 * 99 / c0) is 8 or 7."""
    curve = (24.99e-9, 250e-6, 1.0)
    assert counts_model.quantised_counts(curve, [250e-6], 99, [0.01, 0.5])[0] == 8
    assert counts_model.quantised_counts(curve, [250e-6], 99, [0.05, 0.5])[0] == 7


@pytest.mark.parametrize("phases", [[0.5, 0.5], [0.5, 0.5, 1.0], [-0.1, 0.5, 0.5]])
def test_bad_phases_fail(phases):
    with pytest.raises(counts_model.CurveError):
        counts_model.quantised_counts((25e-9, 250e-6, 1.0), [250e-6, 251e-6], 850, phases)
