import math
from pathlib import Path

import numpy as np
import pytest

from measure import settle
from measure.waves import WaveError

VDD = 1.2
FS = 255 * settle.LSB_DIFF / 2       # V, vdiff at code 0 (+) and at code 255 (-)
T = np.arange(0, 540e-9, 5e-12)
SINGLE = 18.525e-9                   # falling CLK edge that latches the single step
TOGGLED = 382.525e-9                 # falling CLK edge that latches the last step of the toggling


def clock(t):
    """250 MHz, 50 ps edges, falling through 50 % at 2.525 ns + 4k ns."""
    phase = np.mod(t - 0.5e-9, 4e-9)
    return VDD * (np.clip(phase / 50e-12, 0, 1) - np.clip((phase - 2.0e-9) / 50e-12, 0, 1))


def data(t, first=16.825e-9, toggle=176.825e-9, dips=26):
    """The bench's D, up at first and then low every other cycle, dips times."""
    d = np.clip((t - first) / 100e-12, 0, 1)
    for k in range(dips):
        down = toggle + 8e-9 * k
        d -= np.clip((t - down) / 100e-12, 0, 1) - np.clip((t - down - 4e-9) / 100e-12, 0, 1)
    return VDD * d


def latch_times(t, d):
    """(latching edge, new code) for every change of D, as the drivers take it."""
    mid = VDD / 2
    changes = np.nonzero((d[1:] > mid) != (d[:-1] > mid))[0]
    events = []
    for i in changes:
        edge = 2.525e-9 + 4e-9 * math.ceil((t[i + 1] - 2.525e-9) / 4e-9)
        events.append((edge, 255 if d[i + 1] > mid else 0))
    return events


def response(t, d, delay=0.3e-9, tau=0.2e-9, tail=0.0, tail_tau=15e-9, size=1.0, only=None):
    """vdiff of a first-order output, with a tail after the step in only ('single', 'toggled' or None for both)."""
    v = np.full_like(t, FS)
    level = FS
    events = latch_times(t, d)
    for number, (edge, code) in enumerate(events):
        target = (FS - size * 2 * FS) if code == 255 else FS
        after = t >= edge + delay
        x = t[after] - edge - delay
        v[after] = target + (level - target) * np.exp(-x / tau)
        level = target
        last_or_first = number in (0, len(events) - 1)
        if tail and last_or_first and (only is None or only == ("single" if number == 0 else "toggled")):
            v[after] += tail * settle.LSB_DIFF * np.exp(-x / tail_tau)
    return v


def run(v, t=T, d=None):
    d = data(t) if d is None else d
    return settle.measure(t, clock(t), d, v)


def fast_answer(tau=0.2e-9, delay=0.3e-9):
    return (delay + tau * math.log(2 * FS / settle.BAND)) * 1e9


def test_band_is_half_an_lsb_of_the_differential_output():
    assert settle.BAND == pytest.approx(0.78125e-3)


def test_exponential_known_answer_in_both_cases():
    d = data(T)
    single, toggled = run(response(T, d), d=d)
    assert single["settle_ns"] == pytest.approx(fast_answer(), rel=0.005)      # 1.547 ns
    assert toggled["settle_ns"] == pytest.approx(fast_answer(), rel=0.005)
    assert abs(single["residual_lsb"]) < 1e-3


def test_the_edges_found_are_the_latching_ones():
    d = data(T)
    single, toggled, toggles, _, _ = settle.latching_edges(T, clock(T), d)
    assert single == pytest.approx(SINGLE, abs=5e-12)
    assert toggled == pytest.approx(TOGGLED, abs=5e-12)
    assert toggles == 51


def test_twice_the_time_constant_is_seen():
    d = data(T)
    fast = run(response(T, d, tau=0.1e-9), d=d)[0]["settle_ns"]
    slow = run(response(T, d, tau=0.2e-9), d=d)[0]["settle_ns"]
    assert slow - fast == pytest.approx(0.1 * math.log(2 * FS / settle.BAND), rel=0.01)


def test_a_slow_bias_tail_sets_the_time_and_the_residual():
    """One LSB decaying with 15 ns stays out of the band for 15 ns * ln 2 = 10.4 ns."""
    d = data(T)
    single, toggled = run(response(T, d, tail=1.0, tail_tau=15e-9, only="single"), d=d)
    assert single["settle_ns"] == pytest.approx(0.3 + 15 * math.log(2.0), rel=0.01)
    residual = 15 / 4 * (math.exp(-19.7 / 15) - math.exp(-23.7 / 15))       # mean over 20 to 24 ns
    assert single["residual_lsb"] == pytest.approx(residual, rel=0.02)
    assert toggled["settle_ns"] == pytest.approx(fast_answer(), rel=0.005)


@pytest.mark.parametrize("slow", ["single", "toggled"])
def test_each_case_reports_its_own_step(slow):
    d = data(T)
    cases = run(response(T, d, tail=1.0, tail_tau=15e-9, only=slow), d=d)
    times = [case["settle_ns"] for case in cases]
    slow_index = 0 if slow == "single" else 1
    assert times[slow_index] == pytest.approx(0.3 + 15 * math.log(2.0), rel=0.01)
    assert times[1 - slow_index] == pytest.approx(fast_answer(), rel=0.005)


def kicks(t, height, width=30e-12, both_edges=True):
    """Clock feedthrough: a spike at every clock edge (both signs when both_edges)."""
    v = np.zeros_like(t)
    for k in range(int(t[-1] / 4e-9) + 1):
        v += height * np.exp(-0.5 * ((t - 2.525e-9 - 4e-9 * k) / width) ** 2)
        if both_edges:
            v -= height * np.exp(-0.5 * ((t - 0.525e-9 - 4e-9 * k) / width) ** 2)
    return v


@pytest.mark.parametrize("both_edges", [True, False])
def test_clock_feedthrough_inside_the_band_is_not_unsettled(both_edges):
    d = data(T)
    single, toggled = run(response(T, d) + kicks(T, 0.6e-3, both_edges=both_edges), d=d)
    assert single["settle_ns"] == pytest.approx(fast_answer(), rel=0.02)
    assert toggled["settle_ns"] == pytest.approx(fast_answer(), rel=0.02)


def test_clock_feedthrough_outside_the_band_is_unsettled():
    d = data(T)
    with pytest.raises(WaveError):
        run(response(T, d) + kicks(T, 1.2e-3), d=d)


def test_step_of_the_wrong_sign_fails():
    d = data(T)
    with pytest.raises(WaveError):
        run(-response(T, d), d=d)


def test_half_scale_step_fails():
    d = data(T)
    with pytest.raises(WaveError):
        run(response(T, d, size=0.5), d=d)


def test_record_too_short_for_the_quiet_period_fails():
    short = T < TOGGLED + 152e-9
    d = data(T)
    with pytest.raises(WaveError):
        run(response(T, d)[short], t=T[short], d=d[short])


def test_too_few_toggles_fail():
    d = data(T, dips=20)
    with pytest.raises(WaveError):
        run(response(T, d), d=d)


def test_toggling_inside_the_single_steps_quiet_period_fails():
    d = data(T, toggle=150e-9)
    with pytest.raises(WaveError):
        run(response(T, d), d=d)


def test_no_data_step_fails():
    with pytest.raises(WaveError):
        run(response(T, data(T)), d=np.zeros_like(T))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        settle.main([str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "settle.dat").write_text((Path(__file__).parent / "cases" / "settle_garbled.dat").read_text())
    with pytest.raises(WaveError):
        settle.main([str(tmp_path)])


def test_file_without_the_output_vector_fails(tmp_path):
    t = T[::20]
    rows = "\n".join(f" {a:.6e} {c:.4f} {b:.4f}" for a, c, b in zip(t, clock(t), data(t)))
    (tmp_path / "settle.dat").write_text(" time v(clk) v(d_0)\n" + rows + "\n")
    with pytest.raises(WaveError):
        settle.main([str(tmp_path)])


def test_file_round_trip_prints_both_cases(tmp_path, capsys):
    d = data(T)
    v = response(T, d)
    rows = "\n".join(f" {a:.9e} {c:.6f} {b:.6f} {x:.9e}" for a, c, b, x in zip(T, clock(T), d, v))
    (tmp_path / "settle.dat").write_text(" time v(clk) v(d_0) vdiff\n" + rows + "\n")
    settle.main([str(tmp_path)])
    lines = [line.split(" = ") for line in capsys.readouterr().out.strip().splitlines()]
    assert [name for name, _ in lines] == ["settle_ns", "residual_lsb", "settle_ns", "residual_lsb"]
    assert float(lines[0][1]) == pytest.approx(fast_answer(), rel=0.005)
    assert float(lines[2][1]) == pytest.approx(fast_answer(), rel=0.005)


def single_record(tau=0.2e-9):
    t = T[T < 175e-9]
    d = data(t)
    return t, clock(t), d, response(t, d, tau=tau)


def test_single_step_record_is_timed_alone():
    t, clk, d, v = single_record()
    (case,) = settle.measure_single(t, clk, d, v)
    assert case["settle_ns"] == pytest.approx(fast_answer(), abs=0.01)
    (slow,) = settle.measure_single(*single_record(0.4e-9))
    assert slow["settle_ns"] == pytest.approx(fast_answer(0.4e-9), abs=0.01)


def test_single_step_record_with_toggles_fails():
    d = data(T)
    with pytest.raises(WaveError):
        settle.measure_single(T, clock(T), d, response(T, d))


def test_single_step_record_too_short_fails():
    t = T[T < 120e-9]
    d = data(t)
    with pytest.raises(WaveError):
        settle.measure_single(t, clock(t), d, response(t, d))
