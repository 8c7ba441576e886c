import numpy as np
import pytest

from measure import inl_bench


def test_code_pattern_natural_and_sorted():
    natural = inl_bench.positions(inl_bench.NATURAL)
    # code 0b011_00101: three MSB pairs on (cells 0..5), binary 1 and 4 on
    assert inl_bench.code_pattern(0b01100101, natural) == [1] * 6 + [0] * 8 + [1, 0, 1, 0, 0]
    order = [(3, 10), (0, 13), (1, 2), (4, 5), (6, 7), (8, 9), (11, 12)]
    d = inl_bench.code_pattern(0b00111111, inl_bench.positions(order))
    assert [k for k in range(14) if d[k]] == [3, 10]
    assert d[14:] == [1, 1, 1, 1, 1]


def test_positions_rejects_an_incomplete_order():
    with pytest.raises(inl_bench.BenchError):
        inl_bench.positions([(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11), (12, 12)])


def test_schedule_and_pwl_agree():
    holds = [60e-9, 60e-9, 10e-9, 10e-9]
    t_end = inl_bench.ends(holds)
    assert np.allclose(t_end, [80e-9, 140e-9, 150e-9, 160e-9])
    text = inl_bench.pwl([0, 1, 1, 0], 1.2, t_end)
    times = [float(w) for w in text.split()[0::2]]
    # rise after pattern 0, fall after pattern 2
    assert times == pytest.approx([0, 80e-9, 80e-9 + inl_bench.EDGE, 150e-9, 150e-9 + inl_bench.EDGE])
    assert text.split()[1::2] == ["0", "0", "1.2", "1.2", "0"]


def test_ring_periods_reads_each_point_once():
    log = "tper0 = 4.0e-07 targ= 5e-07 trig= 1e-07\ntper1 = 3.2e-07 targ= 4e-07 trig= 1e-07\n" \
          "tper1 = 3.2e-07\ntper2 = 1.6e-07 targ= 3e-07 trig= 1e-07\n"
    assert np.allclose(inl_bench.ring_periods(log, 3), [2.5e-08, 2.0e-08, 1.0e-08])
    with pytest.raises(inl_bench.BenchError):
        inl_bench.ring_periods(log.replace("tper2", "tperx"), 3)


def test_sample_fails_on_a_short_or_missing_file(tmp_path):
    with pytest.raises(Exception):
        inl_bench.sample(tmp_path / "none.txt", [10e-9], 1.2)
    path = tmp_path / "w.txt"
    path.write_text("time v(ioutp) v(ioutn)\n0 1.2 1.0\n2e-8 1.1 1.1\n")
    with pytest.raises(Exception):
        inl_bench.sample(path, [10e-9] * 5, 1.2)     # asks for a time past the record


def test_sample_reads_each_pattern_not_the_next(tmp_path):
    """Each level holds from its pattern's start (after a 100 ps edge) to the next pattern's start."""
    holds = [30e-9, 6e-9, 6e-9, 6e-9, 6e-9]
    levels = np.array([100e-6, 350e-6, 115e-6, 2e-3, 40e-6])
    t_end = inl_bench.ends(holds)
    rows = [" time v(ioutp) v(ioutn)", f" 0 {1.2 - 50 * levels[0]:.9e} {1.2 - 50 * (4e-3 - levels[0]):.9e}"]
    for k in range(1, len(levels)):
        for when, level in ((t_end[k - 1], levels[k - 1]), (t_end[k - 1] + inl_bench.EDGE, levels[k])):
            rows.append(f" {when:.9e} {1.2 - 50 * level:.9e} {1.2 - 50 * (4e-3 - level):.9e}")
    rows.append(f" {t_end[-1]:.9e} {1.2 - 50 * levels[-1]:.9e} {1.2 - 50 * (4e-3 - levels[-1]):.9e}")
    path = tmp_path / "core.txt"
    path.write_text("\n".join(rows) + "\n")
    ip, i_n = inl_bench.sample(path, holds, 1.2)
    assert ip == pytest.approx(levels, rel=1e-6)
    assert i_n == pytest.approx(4e-3 - levels, rel=1e-6)


def sweep_currents(seed=3):
    """IOUTP and IOUTN currents of a first sweep (14 half cells, all off with leakage, 256 codes)."""
    rng = np.random.default_rng(seed)
    unit = 15.625e-6
    half = 16 * unit * (1 + 0.01 * rng.standard_normal(inl_bench.HALF))
    binary = unit * np.array([1, 2, 4, 8, 16]) * (1 + 0.01 * rng.standard_normal(inl_bench.BINARY))
    leak = 0.3e-6
    total = half.sum() + binary.sum() + leak
    singles_p = np.concatenate([half + leak, [leak]])
    natural = np.array([leak + half[:2 * (code >> 5)].sum() + sum(binary[k] for k in range(5) if code >> k & 1)
                        for code in range(256)])
    ip = np.concatenate([singles_p, natural])
    return ip, total + leak - ip, half, natural


def test_first_sweep_takes_the_all_off_pattern_as_reference():
    ip, i_n, half, natural = sweep_currents()
    cells, natural_ip, diff = inl_bench.first_sweep(ip, i_n)
    assert cells == pytest.approx(half, rel=1e-9)
    assert natural_ip == pytest.approx(natural, rel=1e-12)
    assert diff == pytest.approx(2 * natural - (ip[0] + i_n[0]), rel=1e-9)


def test_first_sweep_of_the_wrong_length_fails():
    ip, i_n, _, _ = sweep_currents()
    with pytest.raises(inl_bench.BenchError):
        inl_bench.first_sweep(ip[1:], i_n[1:])


def test_second_sweep_takes_the_shared_codes_from_the_natural_sweep():
    ip, i_n, _, _ = sweep_currents()
    _, natural_ip, diff = inl_bench.first_sweep(ip, i_n)
    codes = inl_bench.SORTED_SWEEP
    assert codes[:3] == [30, 31, 32] and codes[-1] == 255 and len(codes) == 226
    total = ip[0] + i_n[0]
    second_p = natural_ip[codes]
    assert inl_bench.second_sweep(second_p, total - second_p, diff) == pytest.approx(diff, rel=1e-12)

    # code 31 moved by 0.05 LSB, as another mismatch draw would
    moved = second_p.copy()
    moved[1] += 0.025 * 15.625e-6
    with pytest.raises(inl_bench.BenchError, match="code 31"):
        inl_bench.second_sweep(moved, total - moved, diff)

    # codes from 32 on are in another order: each is taken from the sorted sweep
    moved = second_p.copy()
    moved[codes.index(40)] += 2 * 15.625e-6
    cal = inl_bench.second_sweep(moved, total - moved, diff)
    assert cal[40] - diff[40] == pytest.approx(4 * 15.625e-6, rel=1e-9)
    assert np.delete(cal, 40) == pytest.approx(np.delete(diff, 40), rel=1e-12)


def test_second_sweep_of_every_code_fails():
    ip, i_n, _, _ = sweep_currents()
    _, natural_ip, diff = inl_bench.first_sweep(ip, i_n)
    with pytest.raises(inl_bench.BenchError):
        inl_bench.second_sweep(natural_ip, (ip[0] + i_n[0]) - natural_ip, diff)


def binary_sweep(common):
    """A first sweep whose codes 1, 2, 4, 8 and 16 still carry a common-mode current on both outputs, and
    the binary cells' currents."""
    ip, i_n, _, natural = sweep_currents()
    binary_codes = inl_bench.OFF + 1 + np.array([1, 2, 4, 8, 16])
    ip, i_n = ip.copy(), i_n.copy()
    ip[binary_codes] += common
    i_n[binary_codes] += common
    return ip, i_n, natural[[1, 2, 4, 8, 16]] - natural[0]


def test_binary_cells_are_half_the_differential_step():
    ip, i_n, binary = binary_sweep(0.0)
    _, _, diff = inl_bench.first_sweep(ip, i_n)
    assert diff[[1, 2, 4, 8, 16]] - diff[0] == pytest.approx(2 * binary, rel=1e-9)
    assert inl_bench.binary_cells(diff) == pytest.approx(binary, rel=1e-9)


def test_binary_cells_ignore_a_common_mode_tail():
    """0.2 LSB of common mode on both sides: IOUTP alone reads every binary cell 0.2 LSB high."""
    tail = 0.2 * 15.625e-6
    ip, i_n, binary = binary_sweep(tail)
    _, natural_ip, diff = inl_bench.first_sweep(ip, i_n)
    assert inl_bench.binary_cells(diff) == pytest.approx(binary, rel=1e-9)
    from_ioutp = natural_ip[[1, 2, 4, 8, 16]] - natural_ip[0]
    assert from_ioutp - binary == pytest.approx([tail] * 5, rel=1e-6)


def test_binary_cells_of_a_garbled_sweep_fail():
    _, _, diff = inl_bench.first_sweep(*binary_sweep(0.0)[:2])
    with pytest.raises(inl_bench.BenchError):
        inl_bench.binary_cells(diff[1:])
    with pytest.raises(inl_bench.BenchError):
        inl_bench.binary_cells(-diff)              # outputs swapped
    garbled = diff.copy()
    garbled[4] = np.nan
    with pytest.raises(inl_bench.BenchError):
        inl_bench.binary_cells(garbled)


def test_window_phases_follow_the_seed():
    first = inl_bench.window_phases(1)
    assert len(first) == inl_bench.HALF + 1
    assert np.all((first >= 0) & (first < 1))
    assert np.array_equal(first, inl_bench.window_phases(1))
    assert not np.allclose(first, inl_bench.window_phases(2))
    assert np.std(first) > 0.1


def test_ring_deck_stops_the_faster_runs_after_the_slowest():
    deck = inl_bench.ring_deck("h.spice", "n.spice", 1.2, [98e-6, 100e-6, 102e-6], "ring.txt")
    control = deck[deck.index(".control"):].splitlines()
    assert control[1] == "run"
    assert sum(line.startswith("tran 20p $ring_stop ") for line in control) == 2
    assert [line.split()[2] for line in control if line.startswith("meas tran tper")] == ["tper0", "tper1", "tper2"]
    with pytest.raises(inl_bench.BenchError):
        inl_bench.ring_deck("h.spice", "n.spice", 1.2, [100e-6, 98e-6, 102e-6], "ring.txt")
