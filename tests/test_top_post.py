"""Tests of the top bench's figures (measure/top_post.py), its schedule and its generated deck."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import top_plan as plan
from measure import sort3s, top_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_ramp_error_known_bow():
    codes = np.arange(0, 256, 4)
    lsb = -1.5625e-3                       # the differential output falls as the code rises
    bow = 0.3 * np.sin(np.pi * codes / 252)  # 0.3 LSB at mid-scale
    v = 0.2 + lsb * (codes + bow)
    assert top_post.ramp_error(v, codes) == pytest.approx(0.3, abs=2e-3)
    # the same bow on a rising transfer gives the same figure (sign of the transfer does not matter)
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
    want = top_post.expected_states(0b00110101, lut)   # MSBs 1: pair (3, 10); binary 10101
    assert want["h3"] == 1 and want["h10"] == 1
    assert sum(want[f"h{k}"] == 1 for k in range(14)) == 2
    assert [want[f"b{k}"] for k in range(5)] == [1, -1, 1, -1, 1]


def _states_for(codes, lut):
    states = {cell: np.zeros(len(codes), int) for cell in top_post.CELLS}
    for j, code in enumerate(codes):
        for cell, s in top_post.expected_states(code, lut).items():
            states[cell][j] = s
    return states


def test_mask_error_counts_each_wrong_state():
    lut = sort3s.masks(sort3s.natural_order())
    codes = list(range(0, 256, 4))
    states = _states_for(codes, lut)
    assert top_post.mask_error(states, codes, lut) == 0
    states["h5"][40] *= -1          # one cell on the wrong side
    states["b3"][7] = 0             # one cell on neither side
    assert top_post.mask_error(states, codes, lut) == 2
    # the states of the natural LUT, judged against a sorted LUT, differ
    other = sort3s.masks([(3, 10), (0, 13), (1, 2), (4, 5), (6, 7), (8, 9), (11, 12)])
    assert top_post.mask_error(_states_for(codes, lut), codes, other) > 0


def test_switch_states_reads_gates():
    t = np.array([0.0, 1.0, 2.0])
    lev = {}
    for cell in top_post.CELLS:
        lev[f"v(xdut.gp_{cell})"] = np.array([1.2, 0.4, 1.2])
        lev[f"v(xdut.gn_{cell})"] = np.array([0.4, 1.2, 1.2])
    s = top_post.switch_states(t, lev, np.array([0.0, 1.0, 2.0]), 0.6)
    assert list(s["h0"]) == [1, -1, 0]


def test_count_error():
    written, m = plan.read_preload()
    readback = {**written, 14: m, 0: 50, 1: 48}
    assert top_post.count_error(readback, {0: 50, 1: 49}, (written, m)) == 1
    readback[7] += 3
    assert top_post.count_error(readback, {0: 50, 1: 49}, (written, m)) == 3
    del readback[2]
    with pytest.raises(top_post.TopError):
        top_post.count_error(readback, {0: 50, 1: 49}, (written, m))


def test_read_back_decodes_bits():
    t = np.linspace(0, plan.T_STOP, 20001)
    lev = {f"v(rd{k})": np.zeros_like(t) for k in range(11)}
    values = {addr: 3 * addr + 1000 * (addr % 2) for addr in range(15)}
    for cycle, addr in plan.read_cycles():
        inside = (t > plan.t_rise(cycle) + 0.1e-9) & (t < plan.t_rise(cycle + 1))
        for k in range(11):
            lev[f"v(rd{k})"][inside] = 1.2 * (values[addr] >> k & 1)
    assert top_post.read_back(t, lev, 0.6) == values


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


def test_deck_is_generated():
    run = subprocess.run([sys.executable, "benches/gen_top.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
