import numpy as np
import pytest

from measure import plots


def write_result(path, codes=256):
    ramp = " ".join(f"{0.01 * k:.4f}" for k in range(codes))
    path.write_text(f"counts 850 851\norder (0,1) (2,3)\ninl_raw {ramp}\ninl_cal {ramp}\n")


def test_a_result_reads_back(tmp_path):
    write_result(tmp_path / "inl_result.txt")
    result = plots.read_result(tmp_path / "inl_result.txt")
    assert result["inl_cal"][255] == pytest.approx(2.55)
    assert result["order"] == ["(0,1)", "(2,3)"]


def test_a_short_curve_fails(tmp_path):
    write_result(tmp_path / "inl_result.txt", codes=200)
    with pytest.raises(plots.PlotError):
        plots.read_result(tmp_path / "inl_result.txt")


def test_the_worst_run_is_found_in_either_order(tmp_path):
    for name, scale in (("a_sample_1", 1.0), ("b_sample_2", 3.0), ("c_sample_3", 2.0)):
        run = tmp_path / "spec" / "inl" / name
        run.mkdir(parents=True)
        curve = " ".join(f"{scale * np.sin(k / 9):.4f}" for k in range(256))
        (run / "inl_result.txt").write_text(f"inl_raw {curve}\ninl_cal {curve}\n")
    assert plots.worst_inl_run(tmp_path).name == "b_sample_2"


def test_no_runs_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.worst_inl_run(tmp_path)
