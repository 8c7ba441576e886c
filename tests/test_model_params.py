import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure import model_params

KIT_TEXT = """* mismatch
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""

ARRAY = """* cells
.subckt unit_array VSS VBN s_h0 s_b0
X0 s_h0 VBN VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=1.4u pre_layout=0
X1 VSS VSS VSS VSS sg13_lv_nmos w=9u l=1u
X2 VSS VBN s_b0
+ VSS sg13_lv_nmos w=3u l=1.4u
C0 VBN VSS 1f
.ends
.subckt other A B
X0 A VBN B B sg13_lv_nmos w=1u l=1u
.ends
"""


def test_kit_mismatch_reads_the_nmos_rows(tmp_path):
    path = tmp_path / "mm.lib"
    path.write_text(KIT_TEXT)
    assert model_params.kit_mismatch(path) == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    with pytest.raises(model_params.ParameterError):
        model_params.kit_mismatch(path, "sg13g2_lv_pmos")        # its other rows are not in the text


def test_kit_mismatch_fails_on_a_missing_row_or_file(tmp_path):
    path = tmp_path / "mm.lib"
    path.write_text(KIT_TEXT.replace(".param sg13g2_lv_nmos_factuo_mm  = 0.005\n", ""))
    with pytest.raises(model_params.ParameterError):
        model_params.kit_mismatch(path)
    path.write_text(KIT_TEXT.replace("0.005", "0.5%"))
    with pytest.raises(model_params.ParameterError):
        model_params.kit_mismatch(path)
    with pytest.raises(model_params.ParameterError):
        model_params.kit_mismatch(tmp_path / "none.lib")


def test_the_kits_own_file_reads():
    found = model_params.kit_mismatch(Path(os.environ["PDK_ROOT"]) / model_params.KIT_MISMATCH)
    assert set(found) == set(model_params.MISMATCH_KEYS) and all(v > 0 for v in found.values())


def test_unit_size_takes_the_devices_on_vbn_only():
    assert model_params.unit_size(ARRAY) == pytest.approx((3e-6, 1.4e-6))
    with pytest.raises(model_params.ParameterError):
        model_params.unit_size(ARRAY.replace("w=3u l=1.4u\n.ends", "w=2u l=1.4u\n.ends").replace(
            "+ VSS sg13_lv_nmos w=3u l=1.4u", "+ VSS sg13_lv_nmos w=2u l=1.4u"))
    with pytest.raises(model_params.ParameterError):
        model_params.unit_size(ARRAY.replace(".subckt unit_array", ".subckt array"))


def test_spice_numbers():
    assert model_params.spice_number("1.4u") == pytest.approx(1.4e-6)
    assert model_params.spice_number("3um") == pytest.approx(3e-6)
    assert model_params.spice_number("2meg") == pytest.approx(2e6)
    assert model_params.spice_number("5e-9") == pytest.approx(5e-9)
    with pytest.raises(model_params.ParameterError):
        model_params.spice_number("u3")


def test_unit_sigma_known_answer():
    mismatch = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    root = math.sqrt(4.2)
    want = math.sqrt((10 * 0.0039 / root) ** 2 + (0.005 / root) ** 2 + (4e-9 / 3e-6) ** 2 + (2e-9 / 1.4e-6) ** 2)
    assert model_params.unit_sigma(10, 3e-6, 1.4e-6, mismatch) == pytest.approx(want)
    assert 0.019 < want < 0.020
    # twice the gm/I nearly doubles the VT part, which dominates
    assert model_params.unit_sigma(20, 3e-6, 1.4e-6, mismatch) == pytest.approx(1.98 * want, rel=0.01)
    with pytest.raises(model_params.ParameterError):
        model_params.unit_sigma(-1, 3e-6, 1.4e-6, mismatch)


def test_gm_over_i_in_both_orders_and_its_failures():
    # 1 % more current for 1 mV more gate voltage: gm/I = ln(1.01)/1e-3
    assert model_params.gm_over_i((100e-6, 101e-6), (0.500, 0.501)) == pytest.approx(math.log(1.01) / 1e-3)
    assert model_params.gm_over_i((101e-6, 100e-6), (0.501, 0.500)) == pytest.approx(math.log(1.01) / 1e-3)
    with pytest.raises(model_params.ParameterError):
        model_params.gm_over_i((100e-6, 101e-6), (0.501, 0.500))        # current against the gate: a swapped sign
    with pytest.raises(model_params.ParameterError):
        model_params.gm_over_i((100e-6, 101e-6), (0.5, 0.5))
    with pytest.raises(model_params.ParameterError):
        model_params.gm_over_i((0, 101e-6), (0.5, 0.501))


def test_output_conductance_known_answer_and_sign():
    # 0.1 % more current for 0.1 V more across the cells: 1 % a volt
    assert model_params.output_conductance((4e-3, 4.004e-3), (1.0, 1.1)) == pytest.approx(0.01, rel=1e-3)
    assert model_params.output_conductance((4.004e-3, 4e-3), (1.1, 1.0)) == pytest.approx(0.01, rel=1e-3)
    with pytest.raises(model_params.ParameterError):
        model_params.output_conductance((4.004e-3, 4e-3), (1.0, 1.1))
    with pytest.raises(model_params.ParameterError):
        model_params.output_conductance((4e-3, 4.004e-3), (1.0, 1.0005))


def test_cell_currents_refer_each_cell_to_vdd_and_check_the_sum():
    gout, r = 0.02, 50.0
    at_vdd = np.array([250e-6] * 14 + [15.6e-6 * 2 ** k for k in range(5)])
    off = 1e-9
    single = np.array([model_params.loaded(c, gout, r) for c in at_vdd]) + off
    full = model_params.loaded(at_vdd.sum(), gout, r) + off
    assert np.allclose(model_params.cell_currents(single, off, full, gout, r), at_vdd, rtol=1e-5)
    with pytest.raises(model_params.ParameterError):
        model_params.cell_currents(single, off, full * 1.01, gout, r)        # cells that do not add up
    with pytest.raises(model_params.ParameterError):
        model_params.cell_currents(single[:18], off, full, gout, r)
    with pytest.raises(model_params.ParameterError):
        model_params.cell_currents(np.where(np.arange(19) == 3, off, single), off, full, gout, r)


def test_step_tables_normalise_each_side():
    period, step, length = 4e-9, 50e-12, 20e-9
    t = np.arange(0, 50e-9, 10e-12)
    edge = 18.5e-9
    tau_r, tau_f = 200e-12, 400e-12
    move_r = np.where(t > edge, 1 - np.exp(-(t - edge) / tau_r), 0)
    move_f = np.where(t > edge, 1 - np.exp(-(t - edge) / tau_f), 0)
    rise, fall = model_params.step_tables(t, 1e-6 + 4e-3 * move_r, 4e-3 * (1 - move_f), edge, period, step, length)
    assert len(rise) == 400
    k = 10                                     # 500 ps after the edge
    assert rise[k] == pytest.approx(1 - math.exp(-0.5e-9 / tau_r), abs=1e-3)
    assert fall[k] == pytest.approx(1 - math.exp(-0.5e-9 / tau_f), abs=1e-3)
    assert rise[0] == pytest.approx(0, abs=1e-9) and rise[-1] == pytest.approx(1, abs=1e-6)
    with pytest.raises(model_params.ParameterError):
        model_params.step_tables(t[t < 40e-9], move_r[t < 40e-9], move_f[t < 40e-9], edge, period, step, length)
    with pytest.raises(model_params.ParameterError):
        model_params.step_tables(t, np.ones_like(t), move_f, edge, period, step, length)     # no step on one side


def test_write_gives_every_key_once(tmp_path):
    path = tmp_path / "p.txt"
    cells = np.array([250e-6] * 14 + [15.625e-6 * 2 ** k for k in range(5)])
    model_params.write(path, cells, 0.0195, 3, 1.5e-3, 50.0, (25e-9, 250e-6, 0.89), 50e-12, [0, 0.5, 1], [0, 1])
    lines = {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()}
    assert list(lines) == ["cells_ua", "sigma_unit", "seed", "gout_per_v", "rload_ohm", "ring", "ring_stop",
                           "step_ps", "rise", "fall"]
    assert [float(v) for v in lines["cells_ua"]][14:] == pytest.approx([15.625, 31.25, 62.5, 125, 250])
    assert [float(v) for v in lines["ring"]] == pytest.approx([25, 250, 0.89])
    assert lines["rise"] == ["3", "0.000000", "0.500000", "1.000000"]
    assert float(lines["step_ps"][0]) == pytest.approx(50)
    with pytest.raises(model_params.ParameterError):
        model_params.write(path, cells[:18], 0.0, 1, 0.0, 50.0, (25e-9, 250e-6, 0.9), 1e-12, [0, 1], [0, 1])
