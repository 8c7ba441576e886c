import math

import pytest

from measure import array

UNIT = 15.625e-6


def exact():
    return {cell: weight * UNIT for cell, weight in array.WEIGHTS.items()}


def write(path, currents, names=None):
    names = names or [f"i(vs_{cell})" for cell in currents]
    path.write_text(" vdd " + " ".join(names) + "\n 1.2 " + " ".join(f"{v:.12e}" for v in currents.values()) + "\n")
    return path


def test_exact_weights_give_no_error():
    deviation, carry, worst = array.figures(exact())
    assert all(abs(value) < 1e-9 for value in deviation.values())
    assert carry < 1e-9 and worst < 1e-9


def test_a_high_b0_lowers_every_carry_by_its_excess():
    currents = exact()
    currents["b0"] *= 1.01                      # 0.01 LSB more in the binary cells
    deviation, carry, worst = array.figures(currents)
    lsb = (255 + 0.01) / 255
    assert carry == pytest.approx(abs((32 - 31.01) / lsb - 1), rel=1e-9)
    assert worst == pytest.approx(carry, rel=1e-9)
    assert deviation["b0"] == pytest.approx(100 * (1.01 / lsb - 1), rel=1e-9)
    assert deviation["h3"] == pytest.approx(100 * (1 / lsb - 1), rel=1e-9)


def test_a_half_cell_twice_its_weight():
    currents = exact()
    currents["h5"] *= 2                         # pair (h4, h5) carries 48 LSB
    deviation, carry, worst = array.figures(currents)
    lsb = 271 / 255
    assert deviation["h5"] == pytest.approx(100 * (2 / lsb - 1), rel=1e-9)
    assert worst == pytest.approx(48 / lsb - 31 / lsb - 1, rel=1e-9)
    assert carry == pytest.approx(abs((6 * 32 + 48) / 7 / lsb - 31 / lsb - 1), rel=1e-9)


@pytest.mark.parametrize("high, low", [("h0", "h13"), ("h13", "h0")])
def test_worst_carry_is_found_in_either_order(high, low):
    currents = exact()
    currents[high] *= 1.002                     # +0.032 LSB in its pair
    currents[low] *= 0.999                      # -0.016 LSB in its pair
    _, carry, worst = array.figures(currents)
    lsb = (255 + 0.032 - 0.016) / 255
    assert worst == pytest.approx((32.032 - 31) / lsb - 1, rel=1e-9)
    assert carry == pytest.approx(abs((32 * 7 + 0.016) / 7 / lsb - 31 / lsb - 1), rel=1e-9)


def test_the_file_is_read_by_name(tmp_path):
    currents = exact()
    currents["b3"] *= 1.001
    shuffled = dict(reversed(list(currents.items())))
    found = array.read_currents(write(tmp_path / "array.dat", shuffled))
    assert found == pytest.approx(currents, rel=1e-11)


def test_main_prints_every_figure(tmp_path, capsys):
    write(tmp_path / "array.dat", exact())
    assert array.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {f"dev_{cell}_pct" for cell in array.WEIGHTS} | {"carry_dnl_lsb", "carry_dnl_worst_lsb"}
    assert all(math.isfinite(float(value)) for value in printed.values())


def test_a_missing_current_fails(tmp_path):
    currents = exact()
    del currents["b2"]
    with pytest.raises(array.ArrayError, match="b2"):
        array.read_currents(write(tmp_path / "array.dat", currents))
    assert array.main([str(tmp_path)]) == 1


def test_garbled_files_fail(tmp_path):
    path = write(tmp_path / "array.dat", exact())
    path.write_text(path.read_text().replace("e-04", "e-0x", 1))
    with pytest.raises(array.ArrayError):
        array.read_currents(path)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(array.ArrayError):
        array.read_currents(path)
    with pytest.raises(array.ArrayError):
        array.read_currents(tmp_path / "none.dat")


def test_a_dead_cell_fails():
    currents = exact()
    currents["h2"] = 0.0
    with pytest.raises(array.ArrayError):
        array.figures(currents)
