import numpy as np
import pytest

from measure import model_bench as b


def test_static_patterns_order_and_holds():
    patterns, holds = b.static_patterns()
    assert len(patterns) == len(holds) == b.SINGLES + 3
    assert patterns[3] == [int(j == 3) for j in range(19)]              # half cell 3 alone
    assert patterns[b.HALF] == [0] * 19                                  # all off after the half cells
    assert patterns[b.HALF + 1] == [int(j == 14) for j in range(19)]     # then the 1-LSB cell, D[14]
    assert patterns[b.SINGLES - 1] == [int(j == 18) for j in range(19)]  # the 16-LSB cell last
    assert patterns[b.FULL] == patterns[b.SHIFTED] == patterns[b.RAISED] == [1] * 19
    assert holds[0] == b.FIRST_HOLD and holds[-1] == b.HOLD_IREF and set(holds[1:-1]) == {b.HOLD}


def test_level_pwl_rises_then_falls():
    words = b.level_pwl(0, 0.1, 1e-6, 2e-6)[4:-1].split()
    times, values = [float(w) for w in words[0::2]], [float(w) for w in words[1::2]]
    assert times == pytest.approx([0, 1e-6, 1e-6 + b.EDGE, 2e-6, 2e-6 + b.EDGE])
    assert values == pytest.approx([0, 0, 0.1, 0.1, 0])


def test_decks_save_what_they_read_and_bound_their_step():
    static = b.static_deck("h.spice", "n.spice", 1.2, "static.txt")
    assert ".save v(ioutp) v(ioutn) v(ldp) v(xdut.vbn)" in static
    assert "vshift ldp vdd pwl(" in static and "rlp ldp ioutp 50" in static
    tran = [line for line in static.splitlines() if line.startswith(".tran")][0].split()
    assert len(tran) == 5 and float(tran[4]) == b.MAX_STEP
    step = b.step_deck("h.spice", "n.spice", 1.2, "step.txt")
    tran = [line for line in step.splitlines() if line.startswith(".tran")][0].split()
    assert float(tran[4]) == b.STEP_MAX
    assert float(tran[2]) >= b.STEP_EDGE + b.STEP_LENGTH + b.PERIOD


def test_static_readings_take_each_pattern_in_its_place(tmp_path):
    patterns, holds = b.static_patterns()
    t_end = b.ends(holds)
    vdd = 1.2
    current = 1e-6 * (10 + np.arange(len(patterns)))        # every pattern its own current
    ldp = np.full(len(patterns), vdd)
    ldp[b.SHIFTED] = vdd + b.SHIFT
    vbn = np.full(len(patterns), 0.45)
    vbn[b.RAISED] = 0.451
    rows = ["time v(ioutp) v(ioutn) v(ldp) v(xdut.vbn)"]
    start = 0.0
    for k in range(len(patterns)):
        for t in (start + 1e-10, t_end[k]):
            rows.append(f"{t:.9e} {ldp[k] - 50 * current[k]:.9e} {vdd:.6f} {ldp[k]:.6f} {vbn[k]:.6f}")
        start = t_end[k]
    f = tmp_path / "static.txt"
    f.write_text("\n".join(rows) + "\n")
    r = b.static_readings(f, vdd)
    assert r["single"][:14] == pytest.approx(current[:14])
    assert r["single"][14:] == pytest.approx(current[b.HALF + 1:b.SINGLES])
    assert r["off"] == pytest.approx(current[b.HALF])
    assert (r["full"], r["shifted"], r["raised"]) == pytest.approx(tuple(current[b.FULL:]))
    assert r["vout"][1] - r["vout"][0] == pytest.approx(b.SHIFT - 50 * (current[b.SHIFTED] - current[b.FULL]))
    assert r["vbn"] == pytest.approx((0.45, 0.451))
    f.write_text("\n".join(rows[:-10]) + "\n")              # a record cut short
    with pytest.raises(Exception):
        b.static_readings(f, vdd)
