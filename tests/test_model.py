import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_params

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "cases" / "model_probe_tb.sv"
MODEL = ROOT / "model" / "bp_dac_model.sv"

CELLS = np.array([250 + k for k in range(14)] + [15, 31, 62, 124, 249]) * 1e-6
RING = (25e-9, 250e-6, 0.9)
STEP = 1e-9
RISE = [0, 0.1, 0.3, 0.6, 0.8, 0.9, 0.95, 1.0]
FALL = [0, 0.05, 0.2, 0.5, 0.7, 0.85, 0.97, 1.0]


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "probe.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(PROBE), str(MODEL)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return vvp


def params(folder, name="p.txt", sigma=0.0, gout=0.0, ring_stop=0, cells=CELLS):
    path = Path(folder) / name
    model_params.write(path, cells, sigma, 1, gout, 50.0, RING, STEP, RISE, FALL, ring_stop)
    return path


def run(vvp, path, case):
    done = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}", f"+case={case}"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name.strip()] = float(value)
    return found


def test_static_sides_hold_the_cells_in_d_order(probe, tmp_path):
    found = run(probe, params(tmp_path), "static")
    total = CELLS.sum()
    assert found["code0_p"] == pytest.approx(0, abs=1e-12)
    assert found["code0_n"] == pytest.approx(total, rel=1e-9)
    assert found["h0_p"] == pytest.approx(250e-6, rel=1e-9)
    # D[18] is the 16-LSB cell, D[14] the 1-LSB one
    assert found["b4_p"] == pytest.approx(249e-6, rel=1e-9)
    assert found["b0_p"] == pytest.approx(15e-6, rel=1e-9)
    assert found["all_p"] == pytest.approx(total, rel=1e-9)
    assert found["all_n"] == pytest.approx(0, abs=1e-12)


def test_output_conductance_compresses_each_side(probe, tmp_path):
    gout = 0.5
    found = run(probe, params(tmp_path, gout=gout), "static")
    total = CELLS.sum()
    assert found["all_p"] == pytest.approx(total / (1 + gout * 50 * total), rel=1e-9)
    assert found["h0_p"] == pytest.approx(250e-6 / (1 + gout * 50 * 250e-6), rel=1e-9)


def test_latch_takes_d_at_the_falling_edge_and_follows_it_while_low(probe, tmp_path):
    found = run(probe, params(tmp_path), "latch")
    assert found["high_p"] == pytest.approx(0, abs=1e-12)          # held while CLK is high
    assert found["fall_p"] == pytest.approx(251e-6, rel=1e-9)      # the value at the fall, cell 1
    assert found["low_p"] == pytest.approx(252e-6, rel=1e-9)       # transparent while low, cell 2


def test_dis_takes_a_cell_off_both_sides_and_muxen_sends_it_to_the_ring(probe, tmp_path):
    found = run(probe, params(tmp_path), "steer")
    total = CELLS.sum()
    assert found["dis_p"] == pytest.approx(251e-6, rel=1e-9)
    assert found["dis_n"] == pytest.approx(total - 501e-6, rel=1e-9)
    assert found["mux_p"] == pytest.approx(501e-6, rel=1e-9)
    assert found["mux_n"] == pytest.approx(total - 501e-6 - 252e-6, rel=1e-9)


def test_step_follows_the_rise_and_fall_tables(probe, tmp_path):
    found = run(probe, params(tmp_path), "step")
    total = CELLS.sum()
    grid = np.arange(len(RISE)) * STEP * 1e9
    for k in range(1, 9):
        t = 2.0 * k             # the outputs are recomputed at each CLK edge and held between
        rise = 1.0 if t >= grid[-1] else np.interp(t, grid, RISE)
        fall = 1.0 if t >= grid[-1] else np.interp(t, grid, FALL)
        assert found[f"rise_{k}"] == pytest.approx(total * rise, rel=1e-6)
        assert found[f"fall_{k}"] == pytest.approx(total * (1 - fall), rel=1e-6, abs=1e-12)


def test_step_settles_with_the_clock_stopped(probe, tmp_path):
    found = run(probe, params(tmp_path), "stopped")
    span = len(RISE)
    assert all(found[f"p_{k}"] == pytest.approx(0, abs=1e-12) for k in range(1, span + 1))
    assert all(found[f"p_{k}"] == pytest.approx(CELLS.sum(), rel=1e-9) for k in range(span + 1, 21))


def test_ring_period_follows_the_mux_current(probe, tmp_path):
    found = run(probe, params(tmp_path), "ring")
    t0, i0, s = RING
    assert found["one_period"] == pytest.approx(t0 * 1e9, abs=0.003)
    # two cells: twice the current, not the same period and not half of it
    assert found["two_period"] == pytest.approx(t0 * 1e9 * (501e-6 / i0) ** -s, abs=0.003)
    assert found["one_edges"] == 40
    assert found["off_edges"] == 0
    assert found["none_edges"] == 0


def test_ring_stop_gives_no_edge(probe, tmp_path):
    found = run(probe, params(tmp_path, ring_stop=1), "ring")
    assert found["one_edges"] == 0 and found["off_edges"] == 0


def test_ring_keeps_its_phase_when_the_cell_changes(probe, tmp_path):
    found = run(probe, params(tmp_path), "phase")
    t0, i0, s = RING
    one = t0 * 1e9
    two = one * (501e-6 / i0) ** -s
    assert found["first_rise"] == pytest.approx(one / 2, abs=0.003)
    # a quarter period at the first rate, the other half of the half period at the second
    assert found["fall_after"] == pytest.approx(one / 4 + two / 4, abs=0.003)


def test_draws_spread_by_the_unit_sigma(probe, tmp_path):
    found = run(probe, params(tmp_path, sigma=0.02), "draws")
    assert found["h0_mean"] == pytest.approx(250e-6, rel=0.002)
    assert found["b0_mean"] == pytest.approx(15e-6, rel=0.005)
    # 16 units average to a quarter of the unit's sigma, one unit keeps all of it
    assert found["h0_spread"] == pytest.approx(0.005, rel=0.15)
    assert found["b0_spread"] == pytest.approx(0.02, rel=0.15)
    assert found["same_seed_diff"] == 0


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("sigma_unit", "sigma"),                                              # unknown key
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("ring_stop")),  # missing key
    lambda t: t.replace("gout_per_v 0", "gout_per_v zero"),                                  # garbled number
    lambda t: t.replace("rise 8 ", "rise 1 "),                                               # table too short
    lambda t: t.replace("ring 25", "ring -25"),                                              # no period
])
def test_a_garbled_parameter_file_fails(probe, tmp_path, edit):
    path = params(tmp_path)
    path.write_text(edit(path.read_text()))
    done = subprocess.run(["vvp", "-n", str(probe), f"+model_params={path}", "+case=static"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "ERROR bp_dac_model" in done.stdout


def test_a_missing_parameter_file_fails(probe, tmp_path):
    for args in ([f"+model_params={tmp_path / 'none.txt'}"], []):
        done = subprocess.run(["vvp", "-n", str(probe), *args, "+case=static"], capture_output=True, text=True,
                              timeout=60)
        assert done.returncode != 0
