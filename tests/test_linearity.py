import numpy as np
import pytest

from measure import linearity


def test_ideal_ramp_has_none_either_way():
    ramp = 0.1 + 1.5e-3 * np.arange(256)
    for y in (ramp, -ramp):
        assert linearity.worst(linearity.inl(y)) == pytest.approx(0, abs=1e-9)
        assert linearity.worst(linearity.dnl(y)) == pytest.approx(0, abs=1e-9)


def test_one_code_high_by_half_an_lsb():
    y = np.arange(256, dtype=float)
    y[100] += 0.5
    assert linearity.inl(y)[100] == pytest.approx(0.5)
    d = linearity.dnl(y)
    assert d[99] == pytest.approx(0.5) and d[100] == pytest.approx(-0.5)
    assert linearity.worst(d) == pytest.approx(0.5)


def test_bow_and_its_sign():
    k = np.arange(256)
    bow = 0.4 * np.sin(np.pi * k / 255)
    assert linearity.inl(k + bow)[128] == pytest.approx(0.4 * np.sin(np.pi * 128 / 255), rel=1e-3)
    assert linearity.inl(k - bow)[128] == pytest.approx(-0.4 * np.sin(np.pi * 128 / 255), rel=1e-3)


def test_falling_transfer_keeps_the_sign_of_an_error():
    y = -np.arange(256, dtype=float)
    y[50] -= 0.25  # a step further along the transfer
    assert linearity.inl(y)[50] == pytest.approx(0.25)


def test_worst_picks_largest_magnitude_in_either_order():
    assert linearity.worst([0.1, -0.7, 0.3]) == pytest.approx(0.7)
    assert linearity.worst([0.3, -0.7, 0.1][::-1]) == pytest.approx(0.7)
    assert linearity.worst([0.7, -0.1]) == pytest.approx(0.7)


def test_a_missing_lsb_gives_dnl_minus_one():
    y = np.concatenate([np.arange(128), np.arange(128) + 129]).astype(float)
    d = linearity.dnl(y)
    assert d[127] == pytest.approx(2 * 255 / 256 - 1, rel=1e-6)


@pytest.mark.parametrize("bad", [np.arange(255.0), np.zeros(256), np.r_[np.arange(255.0), np.nan], [[1.0, 2.0]]])
def test_bad_sweeps_fail(bad):
    with pytest.raises(linearity.SweepError):
        linearity.inl(bad)
