"""Tests of the inl bench's own pieces (measure/inl_bench.py): patterns, schedule, parsing."""

import numpy as np
import pytest

from measure import inl_bench as b


def test_code_pattern_natural_and_sorted():
    natural = b.positions(b.NATURAL)
    # code 0b011_00101: three MSB pairs on (cells 0..5), binary 1 and 4 on
    assert b.code_pattern(0b01100101, natural) == [1] * 6 + [0] * 8 + [1, 0, 1, 0, 0]
    order = [(3, 10), (0, 13), (1, 2), (4, 5), (6, 7), (8, 9), (11, 12)]
    d = b.code_pattern(0b00111111, b.positions(order))
    assert [k for k in range(14) if d[k]] == [3, 10]
    assert d[14:] == [1, 1, 1, 1, 1]


def test_positions_rejects_an_incomplete_order():
    with pytest.raises(b.BenchError):
        b.positions([(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11), (12, 12)])


def test_schedule_and_pwl_agree():
    holds = [60e-9, 60e-9, 10e-9, 10e-9]
    t_end = b.ends(holds)
    assert np.allclose(t_end, [80e-9, 140e-9, 150e-9, 160e-9])
    text = b.pwl([0, 1, 1, 0], 1.2, t_end)
    times = [float(w) for w in text.split()[0::2]]
    # rises at the end of pattern 0, falls at the end of pattern 2, never the other way round
    assert times == pytest.approx([0, 80e-9, 80e-9 + b.EDGE, 150e-9, 150e-9 + b.EDGE])
    assert text.split()[1::2] == ["0", "0", "1.2", "1.2", "0"]


def test_ring_periods_reads_each_point_once():
    log = "tper0 = 4.0e-07 targ= 5e-07 trig= 1e-07\ntper1 = 3.2e-07 targ= 4e-07 trig= 1e-07\n" \
          "tper1 = 3.2e-07\ntper2 = 1.6e-07 targ= 3e-07 trig= 1e-07\n"
    assert np.allclose(b.ring_periods(log, 3), [2.5e-08, 2.0e-08, 1.0e-08])
    with pytest.raises(b.BenchError):
        b.ring_periods(log.replace("tper2", "tperx"), 3)


def test_sample_fails_on_a_short_or_missing_file(tmp_path):
    with pytest.raises(Exception):
        b.sample(tmp_path / "none.txt", [10e-9], 1.2)
    f = tmp_path / "w.txt"
    f.write_text("time v(ioutp) v(ioutn)\n0 1.2 1.0\n2e-8 1.1 1.1\n")
    with pytest.raises(Exception):
        b.sample(f, [10e-9] * 5, 1.2)        # asks for a time past the record
