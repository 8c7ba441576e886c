import numpy as np
import pytest

from measure import waves


def write(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    columns = waves.read_wrdata(path)
    assert np.allclose(columns["time"], [0, 1e-9, 2e-9])
    assert np.allclose(columns["v(b)"], [2, 4, 6])
    assert columns["scale"] is not None


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "0 1\n1 2\n2 3\n", "time v(a)\n0 1\n1 x\n2 3\n",
                                  "time v(a)\n0 1\n1 2 3\n2 3\n", "time v(a)\n0 1\n1 nan\n2 3\n"])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.txt")


def test_crossings_rise_and_fall_are_told_apart():
    t = np.arange(0, 10.0)
    y = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], float)
    assert np.allclose(waves.crossings(t, y, 0.5, "rise"), [1.5, 5.5])
    assert np.allclose(waves.crossings(t, y, 0.5, "fall"), [3.5, 7.5])
    assert np.allclose(waves.crossings(t, y, 0.5, "both"), [1.5, 3.5, 5.5, 7.5])


def test_crossing_interpolates_within_a_step():
    t = np.array([0.0, 4.0])
    y = np.array([0.0, 1.0])
    assert waves.crossings(t, y, 0.25, "rise")[0] == pytest.approx(1.0)


def test_value_outside_record_fails():
    with pytest.raises(waves.WaveError):
        waves.value_at([0, 1], [0, 1], 2)


def test_figure_refuses_nan(capsys):
    waves.figure("x_ns", 1.5)
    assert capsys.readouterr().out.strip() == "x_ns = 1.5"
    with pytest.raises(waves.WaveError):
        waves.figure("x_ns", float("nan"))
