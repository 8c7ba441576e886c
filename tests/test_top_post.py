import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import gen_top, top_plan as plan
from measure import counts, rtl_sort, sort3s, top_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_ramp_error_known_bow():
    codes = np.arange(0, 256, 4)
    lsb = -1.5625e-3                       # the differential output falls as the code rises
    bow = 0.3 * np.sin(np.pi * codes / 252)  # 0.3 LSB at mid-scale
    v = 0.2 + lsb * (codes + bow)
    assert top_post.ramp_error(v, codes) == pytest.approx(0.3, abs=2e-3)
    # same bow on a rising transfer
    assert top_post.ramp_error(-v, codes) == pytest.approx(0.3, abs=2e-3)


def test_ramp_error_picks_worst_of_both_signs():
    codes = np.arange(0, 256, 4)
    v = codes * 1.0
    v[10] += 0.4
    v[20] -= 0.7
    assert top_post.ramp_error(v, codes) == pytest.approx(0.7)
    v = codes * 1.0
    v[10] += 0.7
    v[20] -= 0.4
    assert top_post.ramp_error(v, codes) == pytest.approx(0.7)


def test_ramp_error_no_span_fails():
    with pytest.raises(top_post.TopError):
        top_post.ramp_error(np.ones(64), np.arange(0, 256, 4))


def test_expected_states_half_and_binary():
    lut = sort3s.masks([(3, 10), (0, 13), (1, 2), (4, 5), (6, 7), (8, 9), (11, 12)])
    want = top_post.expected_states(0b00110101, lut)   # MSBs 1 select pair (3, 10), binary 10101
    assert want["h3"] == 1 and want["h10"] == 1
    assert sum(want[f"h{k}"] == 1 for k in range(14)) == 2
    assert [want[f"b{k}"] for k in range(5)] == [1, -1, 1, -1, 1]


def states_for(codes, lut):
    states = {cell: np.zeros(len(codes), int) for cell in top_post.CELLS}
    for j, code in enumerate(codes):
        for cell, state in top_post.expected_states(code, lut).items():
            states[cell][j] = state
    return states


def test_mask_error_counts_each_wrong_state():
    lut = sort3s.masks(sort3s.natural_order())
    codes = list(range(0, 256, 4))
    states = states_for(codes, lut)
    assert top_post.mask_error(states, codes, lut) == 0
    states["h5"][40] *= -1          # one cell on the wrong side
    states["b3"][7] = 0             # one cell on neither side
    assert top_post.mask_error(states, codes, lut) == 2
    # natural LUT's states judged against a sorted LUT
    other = sort3s.masks([(3, 10), (0, 13), (1, 2), (4, 5), (6, 7), (8, 9), (11, 12)])
    assert top_post.mask_error(states_for(codes, lut), codes, other) > 0


def test_switch_states_reads_gates():
    t = np.array([0.0, 1.0, 2.0])
    levels = {}
    for cell in top_post.CELLS:
        levels[f"v(xdut.gp_{cell})"] = np.array([1.2, 0.4, 1.2])
        levels[f"v(xdut.gn_{cell})"] = np.array([0.4, 1.2, 1.2])
    states = top_post.switch_states(t, levels, np.array([0.0, 1.0, 2.0]), 0.6)
    assert list(states["h0"]) == [1, -1, 0]


def test_count_error_in_both_orders():
    written, m = plan.read_preload()
    readback = {**written, 14: m, 0: 52, 1: 46}
    assert top_post.count_error(readback, {0: 50, 1: 49}, (written, m)) == 3
    readback = {**written, 14: m, 0: 47, 1: 51}
    assert top_post.count_error(readback, {0: 50, 1: 49}, (written, m)) == 3
    readback[7] += 4
    assert top_post.count_error(readback, {0: 50, 1: 49}, (written, m)) == 4
    readback[7] -= 9
    assert top_post.count_error(readback, {0: 50, 1: 49}, (written, m)) == 5
    del readback[2]
    with pytest.raises(top_post.TopError):
        top_post.count_error(readback, {0: 50, 1: 49}, (written, m))


def test_sample_times_known_answer():
    """Falling edges 2 ns after the rising ones: cycle c is read at 4c + 8 ns less 0.1 ns."""
    fall = 4e-9 + 4e-9 * np.arange(300)
    times = top_post.sample_times(fall, [0, 5, 234])
    assert times == pytest.approx([7.9e-9, 27.9e-9, 943.9e-9], abs=1e-15)


def test_sample_times_past_the_record_fails():
    fall = 4e-9 + 4e-9 * np.arange(10)
    with pytest.raises(top_post.TopError):
        top_post.sample_times(fall, [9])


def square(t, first_rise, period, start, stop, edge=50e-12):
    """A 50 % square wave rising at first_rise + k * period, held low outside [start, stop]."""
    phase = np.mod(t - first_rise, period)
    up = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return np.where((t >= start) & (t < stop), up, 0.0)


def counting_record(mux_rises=((100.7e-9,), (500.7e-9,)), ring0=(101.3e-9, 25e-9)):
    """CLK rising at 2 + 4k ns, and the ring at ring0 while MUXEN_0 is high and at 30 ns for cell 1."""
    t = np.arange(0, 1100e-9, 20e-12)
    clk = square(t, 2e-9, 4e-9, 0, 1)
    osc = square(t, ring0[0], ring0[1], ring0[0] - 0.3e-9, 480e-9) + square(t, 501.3e-9, 30e-9, 501e-9, 1000e-9)
    edges = {"scale": t, "v(lclk)": 1.2 * clk, "v(losc)": 1.2 * osc}
    for cell, rises in enumerate(mux_rises):
        mux = np.zeros_like(t)
        for k, rise in enumerate(rises):
            mux += np.where((t >= rise) & (t < rise + (300e-9 if k == 0 else 10e-9)), 1.2, 0.0)
        edges[f"v(muxen_{cell})"] = mux
    return edges


def test_expected_counts_known_answer():
    """Over M = 4 ring periods both CLK edges are counted: 100 ns give 50, 120 ns give 60."""
    assert top_post.expected_counts(counting_record(), 0.6, 4) == {0: 50, 1: 60}


def test_expected_counts_arm_on_the_rising_domain():
    # MUXEN_0 is launched at 98 ns, so the rising domain arms at 98 + 4 WAIT ns and the falling domain at
    # the next falling edge. With a ring rise 1.7 ns before that arm and 25.5 ns periods, each window spans
    # the 102 ns from 51 ns past that rise, holding 25 rising and 26 falling edges. Arming on the falling
    # edge 2 ns earlier would drop that rise and count 52.
    first = 96.3e-9 + 4e-9 * counts.WAIT - 5 * 25.5e-9
    record = counting_record(ring0=(first, 25.5e-9))
    assert top_post.expected_counts(record, 0.6, 4) == {0: 51, 1: 60}


def test_expected_counts_follow_m():
    assert top_post.expected_counts(counting_record(), 0.6, 8) == {0: 100, 1: 120}


def test_expected_counts_with_muxen_rising_twice_fails():
    with pytest.raises(top_post.TopError):
        top_post.expected_counts(counting_record(((100.7e-9,), (500.7e-9, 1050.7e-9))), 0.6, 4)


def test_expected_counts_with_no_window_fails():
    with pytest.raises(counts.CountError):
        top_post.expected_counts(counting_record(((100.7e-9,), (880.7e-9,))), 0.6, 4)


def test_read_back_decodes_bits():
    t = np.linspace(0, plan.T_STOP, 20001)
    levels = {f"v(rd{k})": np.zeros_like(t) for k in range(11)}
    values = {addr: 3 * addr + 1000 * (addr % 2) for addr in range(15)}
    for cycle, addr in plan.read_cycles():
        inside = (t > plan.t_rise(cycle) + 0.1e-9) & (t < plan.t_rise(cycle + 1))
        for k in range(11):
            levels[f"v(rd{k})"][inside] = 1.2 * (values[addr] >> k & 1)
    assert top_post.read_back(t, levels, 0.6) == values


@pytest.mark.parametrize("done_at,err_at,fails", [(800e-9, None, False), (None, None, True),
                                                  (plan.t_set(plan.RAMP0) + 1e-9, None, True),
                                                  (800e-9, 900e-9, True)])
def test_ramp_needs_a_clean_calibration(done_at, err_at, fails):
    t = np.linspace(0, plan.T_STOP, 12001)
    levels = {"v(done)": np.zeros_like(t), "v(err)": np.zeros_like(t)}
    if done_at is not None:
        levels["v(done)"][t >= done_at] = 1.2
    if err_at is not None:
        levels["v(err)"][t >= err_at] = 1.2
    if fails:
        with pytest.raises(top_post.TopError):
            top_post.check_calibrated(t, levels, 0.6)
    else:
        top_post.check_calibrated(t, levels, 0.6)


def test_logic_level_rejects_mid_rail():
    with pytest.raises(top_post.TopError):
        top_post.logic_level(0.62, 0.6, "x")
    assert top_post.logic_level(1.1, 0.6, "x") == 1


def test_missing_files_fail(tmp_path):
    with pytest.raises(Exception):
        top_post.figures(tmp_path, 1.2)
    run = subprocess.run([sys.executable, "-m", "measure.top_post", str(tmp_path), "--vdd", "1.2"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0 and "=" not in run.stdout


def test_preload_is_non_natural_and_read():
    written, m = plan.read_preload()
    assert sorted(written) == list(range(2, 14)) and 1 <= m <= 127
    assert list(written) != sorted(written)          # written out of address order
    assert sort3s.order([50, 50] + [written[k] for k in range(2, 14)]) != sort3s.natural_order()


def test_garbled_preload_fails(tmp_path):
    bad = tmp_path / "p.txt"
    bad.write_text("2 50\n3 fifty\n")
    with pytest.raises(plan.PlanError):
        plan.read_preload(bad)
    bad.write_text("\n".join(f"{k} 50" for k in range(2, 13)) + "\nM 4\n")   # cell 13 missing
    with pytest.raises(plan.PlanError):
        plan.read_preload(bad)
    with pytest.raises(plan.PlanError):
        plan.read_preload(tmp_path / "none.txt")


def icarus_cal_done(tmp_path, osc_period_ns):
    """(CAL_DONE cycle, CAL_ERR) of the logic alone on the deck's input sequence."""
    waves = gen_top.waveforms(plan.read_preload())
    ties = {**{f"caln{k}": bit for k, bit in gen_top.bits(plan.CAL_N, 4).items()},
            **{f"ntg{k}": bit for k, bit in gen_top.bits(plan.N_TARGET, 11).items()}}
    cycles = plan.RAMP0 + 20
    rows = []
    for cycle in range(cycles):
        word = 0
        for node in gen_top.input_nodes()[1:-1]:
            if node in ties:
                bit = ties[node]
            else:
                bit, changes = waves[node]
                for when in sorted(changes):
                    if when <= cycle:
                        bit = changes[when]
            word = word << 1 | bit
        rows.append(f"{word:011x}")
    (tmp_path / "inputs.hex").write_text("\n".join(rows) + "\n")

    sources = [str(CASES / "top_sequence_tb.sv"), str(ROOT / "rtl" / "bp_cosim.sv")] + rtl_sort.logic_sources()
    subprocess.run(["iverilog", "-g2012", f"-Ptop_sequence_tb.CYCLES={cycles}",
                    f"-Ptop_sequence_tb.OSC_PERIOD={osc_period_ns}", "-o", "seq.vvp", *sources],
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "seq.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         check=True)
    found = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    return int(found["cal_done_cycle"]), int(found["cal_err"])


# 48 and 34 MHz, the ring's span in the osc bench over the corners and crossings
@pytest.mark.parametrize("osc_period_ns", [20.8, 29.4])
def test_ramp_starts_at_least_8_cycles_after_cal_done(tmp_path, osc_period_ns):
    done, err = icarus_cal_done(tmp_path, osc_period_ns)
    assert err == 0
    assert 0 <= done <= plan.RAMP0 - 8


def test_generator_writes_into_a_given_folder(tmp_path):
    run = subprocess.run([sys.executable, "benches/gen_top.py", str(tmp_path / "out")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "out" / "top.sp").read_text()
    assert text.startswith("Bucket-Pair top bench")
    assert f"tran 0.1n {plan.T_STOP * 1e9:.1f}n 0 0.5n" in text
