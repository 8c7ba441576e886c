"""Tests of the settling-time measurement (measure/settle.py) on signals with a known answer."""

import math

import numpy as np
import pytest

from measure import settle
from measure.waves import WaveError

VDD = 1.2
T = np.arange(0, 40e-9, 2e-12)
FS = 255 * settle.LSB_DIFF / 2      # V, vdiff at code 0 (+) and at code 255 (-)


def clock(t):
    """250 MHz, high from 0.5 ns + k*4 ns for 2 ns, 50 ps edges: falls through 50 % at 2.525 + 4k ns."""
    phase = np.mod(t - 0.5e-9, 4e-9)
    up = np.clip(phase / 50e-12, 0, 1)
    down = np.clip((phase - 2.0e-9) / 50e-12, 0, 1)
    return VDD * (up - down)


def data(t, at=16.5e-9):
    return VDD * np.clip((t - at) / 100e-12, 0, 1)


EDGE = 18.525e-9                     # the falling CLK edge after D rises at 16.5 ns


def step(t, delay=0.3e-9, tau=0.2e-9, size=-2 * FS, edge=EDGE):
    """+FS before edge + delay, then an exponential approach to +FS + size."""
    x = np.clip(t - edge - delay, 0, None)
    return FS + size * (1 - np.exp(-x / tau))


def test_exponential_known_answer():
    seconds, edge = settle.settle_time(T, clock(T), data(T), step(T))
    assert edge == pytest.approx(EDGE, abs=2e-12)
    expected = 0.3e-9 + 0.2e-9 * math.log(2 * FS / settle.BAND)      # 1.547 ns
    assert seconds == pytest.approx(expected, rel=0.005)


def test_band_is_half_an_lsb_of_the_differential_output():
    assert settle.BAND == pytest.approx(0.78125e-3)


def test_later_slower_step_gives_longer_time():
    fast, _ = settle.settle_time(T, clock(T), data(T), step(T, tau=0.1e-9))
    slow, _ = settle.settle_time(T, clock(T), data(T), step(T, tau=0.3e-9))
    assert slow - fast == pytest.approx(0.2e-9 * math.log(2 * FS / settle.BAND), rel=0.01)


def bump(t, at, height, width=50e-12):
    return height * np.exp(-0.5 * ((t - at) / width) ** 2)


@pytest.mark.parametrize("first,second", [(5e-3, 1.2e-3), (1.2e-3, 5e-3)])
def test_last_exit_wins_in_either_order(first, second):
    """Two excursions after the main step settled: the later one sets the time, whatever their sizes."""
    v = step(T, tau=0.1e-9) + bump(T, EDGE + 2.0e-9, first) + bump(T, EDGE + 2.6e-9, second)
    seconds, _ = settle.settle_time(T, clock(T), data(T), v)
    assert 2.6e-9 < seconds < 2.8e-9


def test_a_bump_inside_the_band_is_ignored():
    v = step(T, tau=0.1e-9) + bump(T, EDGE + 2.0e-9, 0.6e-3)
    seconds, _ = settle.settle_time(T, clock(T), data(T), v)
    assert seconds < 1.1e-9


def test_latching_edge_is_the_falling_one():
    """D rises at 16.5 ns, on a rising edge; the edge that counts is the falling one at 18.525 ns."""
    _, edge = settle.settle_time(T, clock(T), data(T), step(T))
    assert edge == pytest.approx(18.525e-9, abs=2e-12)
    t = np.arange(0, 45e-9, 2e-12)
    inverted = VDD - clock(t)            # a clock of the other phase falls at 0.525 ns + 4k: next is 20.525
    seconds, edge = settle.settle_time(t, inverted, data(t), step(t, edge=20.525e-9))
    assert edge == pytest.approx(20.525e-9, abs=2e-12)
    assert seconds == pytest.approx(1.547e-9, rel=0.005)


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(WaveError):
        settle.settle_time(T, clock(T), data(T), -step(T))


def test_half_scale_step_fails():
    with pytest.raises(WaveError):
        settle.settle_time(T, clock(T), data(T), step(T, size=-FS))


def test_record_too_short_for_the_final_value_fails():
    short = T < 35e-9
    with pytest.raises(WaveError):
        settle.settle_time(T[short], clock(T)[short], data(T)[short], step(T)[short])


def test_no_data_step_fails():
    with pytest.raises(WaveError):
        settle.settle_time(T, clock(T), np.zeros_like(T), step(T))


def test_no_falling_edge_after_data_fails():
    with pytest.raises(WaveError):
        settle.settle_time(T, clock(T), data(T, at=38e-9), step(T))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        settle.main([str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    from pathlib import Path
    (tmp_path / "settle.dat").write_text((Path(__file__).parent / "cases" / "settle_garbled.dat").read_text())
    with pytest.raises(WaveError):
        settle.main([str(tmp_path)])


def test_file_without_the_output_vector_fails(tmp_path):
    rows = "\n".join(f" {t:.6e} {c:.4f} {d:.4f}" for t, c, d in zip(T, clock(T), data(T)))
    (tmp_path / "settle.dat").write_text(" time v(clk) v(d_0)\n" + rows + "\n")
    with pytest.raises(WaveError):
        settle.main([str(tmp_path)])


def test_file_round_trip_prints_the_figure(tmp_path, capsys):
    rows = "\n".join(f" {t:.9e} {c:.6f} {d:.6f} {v:.9e}" for t, c, d, v in zip(T, clock(T), data(T), step(T)))
    (tmp_path / "settle.dat").write_text(" time v(clk) v(d_0) vdiff\n" + rows + "\n")
    settle.main([str(tmp_path)])
    out = capsys.readouterr().out.strip()
    name, value = out.split(" = ")
    assert name == "settle_ns"
    assert float(value) == pytest.approx(1.547, rel=0.005)
