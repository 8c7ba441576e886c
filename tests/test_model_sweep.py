import numpy as np
import pytest

from measure import inl_bench, model_sweep

CELLS = np.array([250 + k for k in range(14)] + [15, 31, 62, 124, 249]) * 1e-6


def test_mask_puts_d0_in_the_lowest_bit():
    assert model_sweep.mask([1] + [0] * 18) == 1
    assert model_sweep.mask([0] * 18 + [1]) == 1 << 18
    with pytest.raises(model_sweep.SweepRunError):
        model_sweep.mask([1] * 18)
    with pytest.raises(model_sweep.SweepRunError):
        model_sweep.mask([2] + [0] * 18)


def test_run_gives_the_cells_differential_sum(tmp_path):
    natural = inl_bench.positions(inl_bench.NATURAL)
    patterns = [inl_bench.code_pattern(c, natural) for c in (0, 1, 16, 31, 32, 255)]
    got = model_sweep.run(tmp_path, CELLS, (25e-9, 250e-6, 0.9), patterns)
    total = CELLS.sum()
    on = [np.dot(p, CELLS) for p in patterns]
    assert got == pytest.approx([2 * x - total for x in on], rel=1e-7, abs=1e-12)
    # code 1 moves the 1-LSB cell (15 uA), code 16 the 16-LSB one (249 uA)
    assert got[1] - got[0] == pytest.approx(2 * 15e-6, rel=1e-6)
    assert got[2] - got[0] == pytest.approx(2 * 249e-6, rel=1e-6)


def test_parse_fails_on_a_count_that_differs_or_a_garbled_line():
    assert model_sweep.parse("sweep 1.0 -2.5\npatterns = 2\n", 2) == pytest.approx([1e-6, -2.5e-6])
    for text in ("sweep 1.0 -2.5\npatterns = 3\n", "sweep 1.0\npatterns = 2\n", "sweep 1.0 x\npatterns = 2\n",
                 "patterns = 2\n", "sweep 1.0 -2.5\npatterns = 2\nERROR bp_dac_model: no\n"):
        with pytest.raises(model_sweep.SweepRunError):
            model_sweep.parse(text, 2)


def test_inl_gap_takes_the_worse_sweep_in_either_order():
    k = np.arange(256)
    line = -31.25e-6 * k
    bow = -31.25e-6 * np.sin(np.pi * k / 255)          # 1 LSB at mid-scale, end points fixed
    assert model_sweep.inl_gap([line], [line + 0.2 * bow]) == pytest.approx(0.2, rel=1e-3)
    assert model_sweep.inl_gap([line, line], [line + 0.1 * bow, line + 0.4 * bow]) == pytest.approx(0.4, rel=1e-3)
    assert model_sweep.inl_gap([line, line], [line + 0.4 * bow, line + 0.1 * bow]) == pytest.approx(0.4, rel=1e-3)
    # a scaled copy is no gap, because INL takes each sweep's own end points
    assert model_sweep.inl_gap([2 * (line + 0.2 * bow)], [line + 0.2 * bow]) == pytest.approx(0, abs=1e-9)
    with pytest.raises(model_sweep.SweepRunError):
        model_sweep.inl_gap([line], [])


def test_differential_cells_halve_each_step_and_ignore_a_common_shift():
    natural = inl_bench.positions(inl_bench.NATURAL)
    total = CELLS.sum()
    singles = [[int(j == k) for j in range(19)] for k in range(14)] + [[0] * 19]
    codes = [inl_bench.code_pattern(c, natural) for c in range(256)]
    on = np.array([np.dot(p, CELLS) for p in singles + codes])
    common = 1e-6 * np.sin(np.arange(len(on)))            # a transient both sides carry
    ip, i_n = on + common, total - on + common
    assert model_sweep.differential_cells(ip, i_n) == pytest.approx(CELLS, rel=1e-9)
    # swapped sides give no positive cell
    with pytest.raises(model_sweep.SweepRunError):
        model_sweep.differential_cells(i_n, ip)
    with pytest.raises(model_sweep.SweepRunError):
        model_sweep.differential_cells(ip[:-1], i_n[:-1])
