import numpy as np
import pytest

from measure import model_bench as bench


def test_static_patterns_order_and_holds():
    patterns, holds = bench.static_patterns()
    assert len(patterns) == len(holds) == bench.SINGLES + 3
    assert patterns[3] == [int(j == 3) for j in range(19)]                # half cell 3 alone
    assert patterns[bench.HALF] == [0] * 19                                # all off after the half cells
    assert patterns[bench.HALF + 1] == [int(j == 14) for j in range(19)]   # then the 1-LSB cell, D[14]
    assert patterns[bench.SINGLES - 1] == [int(j == 18) for j in range(19)]  # the 16-LSB cell last
    assert patterns[bench.FULL] == patterns[bench.SHIFTED] == patterns[bench.RAISED] == [1] * 19
    assert holds[0] == bench.FIRST_HOLD and holds[-1] == bench.HOLD_IREF and set(holds[1:-1]) == {bench.HOLD}


def test_level_pwl_rises_then_falls():
    words = bench.level_pwl(0, 0.1, 1e-6, 2e-6)[4:-1].split()
    times, values = [float(w) for w in words[0::2]], [float(w) for w in words[1::2]]
    assert times == pytest.approx([0, 1e-6, 1e-6 + bench.EDGE, 2e-6, 2e-6 + bench.EDGE])
    assert values == pytest.approx([0, 0, 0.1, 0.1, 0])


def test_decks_save_what_they_read_and_bound_their_step():
    static = bench.static_deck("h.spice", "n.spice", 1.2, "static.txt")
    assert ".save v(ioutp) v(ioutn) v(ldp) v(xdut.vbn)" in static
    assert "vshift ldp vdd pwl(" in static and "rlp ldp ioutp 50" in static
    tran = [line for line in static.splitlines() if line.startswith(".tran")][0].split()
    assert len(tran) == 5 and float(tran[4]) == bench.MAX_STEP
    step = bench.step_deck("h.spice", "n.spice", 1.2, "step.txt")
    tran = [line for line in step.splitlines() if line.startswith(".tran")][0].split()
    assert float(tran[4]) == bench.STEP_MAX
    assert float(tran[2]) >= bench.STEP_EDGE + bench.STEP_LENGTH + bench.PERIOD


def test_static_readings_take_each_pattern_in_its_place(tmp_path):
    patterns, holds = bench.static_patterns()
    t_end = bench.ends(holds)
    vdd = 1.2
    current = 1e-6 * (10 + np.arange(len(patterns)))        # every pattern its own current
    ldp = np.full(len(patterns), vdd)
    ldp[bench.SHIFTED] = vdd + bench.SHIFT
    vbn = np.full(len(patterns), 0.45)
    vbn[bench.RAISED] = 0.451
    rows = ["time v(ioutp) v(ioutn) v(ldp) v(xdut.vbn)"]
    start = 0.0
    for k in range(len(patterns)):
        for t in (start + 1e-10, t_end[k]):
            rows.append(f"{t:.9e} {ldp[k] - 50 * current[k]:.9e} {vdd:.6f} {ldp[k]:.6f} {vbn[k]:.6f}")
        start = t_end[k]
    path = tmp_path / "static.txt"
    path.write_text("\n".join(rows) + "\n")
    readings = bench.static_readings(path, vdd)
    assert readings["single"][:14] == pytest.approx(current[:14])
    assert readings["single"][14:] == pytest.approx(current[bench.HALF + 1:bench.SINGLES])
    assert readings["off"] == pytest.approx(current[bench.HALF])
    assert (readings["full"], readings["shifted"], readings["raised"]) == pytest.approx(tuple(current[bench.FULL:]))
    shift = bench.SHIFT - 50 * (current[bench.SHIFTED] - current[bench.FULL])
    assert readings["vout"][1] - readings["vout"][0] == pytest.approx(shift)
    assert readings["vbn"] == pytest.approx((0.45, 0.451))

    # record cut short
    path.write_text("\n".join(rows[:-10]) + "\n")
    with pytest.raises(Exception):
        bench.static_readings(path, vdd)
