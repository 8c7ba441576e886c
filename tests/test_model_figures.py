import numpy as np
import pytest

from measure import model_figures

N = 4096
BIN = model_figures.TONE_BIN


def tone(spurs=()):
    n = np.arange(N)
    y = np.sin(2 * np.pi * BIN * n / N)
    for k, dbc in spurs:
        y = y + 10 ** (dbc / 20) * np.sin(2 * np.pi * k * n / N + 0.3)
    return 1e-3 * y + 2e-3


def test_sfdr_known_answer():
    assert model_figures.sfdr_dbc(tone([(3 * BIN, -60.0)])) == pytest.approx(60.0, abs=1e-6)
    # largest spur, in either order
    assert model_figures.sfdr_dbc(tone([(2 * BIN, -66.0), (3 * BIN, -54.0)])) == pytest.approx(54.0, abs=1e-6)
    assert model_figures.sfdr_dbc(tone([(2 * BIN, -54.0), (3 * BIN, -66.0)])) == pytest.approx(54.0, abs=1e-6)
    # spur folded past Nyquist
    assert model_figures.sfdr_dbc(tone([(N - 5 * BIN, -48.0)])) == pytest.approx(48.0, abs=1e-6)


def test_sfdr_of_an_ideal_8_bit_tone_is_its_quantisation():
    codes = model_figures.tone_codes()
    assert codes.min() == 0 and codes.max() == 255
    assert 60 < model_figures.sfdr_dbc(codes.astype(float)) < 75


def test_sfdr_fails_on_garbled_records():
    y = tone()
    with pytest.raises(model_figures.DrawError):
        model_figures.sfdr_dbc(np.where(np.arange(N) == 7, np.nan, y))
    with pytest.raises(model_figures.DrawError):
        model_figures.sfdr_dbc(y, tone_bin=3000)
    with pytest.raises(model_figures.DrawError):
        model_figures.sfdr_dbc(tone([(100, 6.0)]))       # the carrier is not the largest line
    with pytest.raises(model_figures.DrawError):
        model_figures.tone_codes(4096, 410)


def test_worst_sfdr_picks_the_lowest_in_either_order():
    a, b = tone([(3 * BIN, -60.0)]), tone([(3 * BIN, -50.0)])
    assert model_figures.worst_sfdr([a, b])[0] == pytest.approx(50.0, abs=1e-6)
    assert model_figures.worst_sfdr([b, a])[0] == pytest.approx(50.0, abs=1e-6)
    assert model_figures.worst_sfdr([a, b, a])[1] == pytest.approx(60.0, abs=1e-6)


def bowed(height):
    """A falling 256-code sweep, as the differential output gives, with its end-point INL peak at height LSB."""
    k = np.arange(256)
    return -(k + height * np.sin(np.pi * k / 255)) * 31.25


def test_inl_ratio_known_answer():
    before_draws, after_draws = [bowed(1.0), bowed(2.0), bowed(3.0)], [bowed(0.5), bowed(0.5), bowed(1.0)]
    ratio, before, after = model_figures.inl_ratio(before_draws, after_draws)
    assert before == pytest.approx(2.0, rel=1e-4)      # the bow peaks between codes 127 and 128
    assert after == pytest.approx(0.5, rel=1e-4)
    assert ratio == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(model_figures.DrawError):
        model_figures.inl_ratio([bowed(1.0)], [])
    with pytest.raises(model_figures.DrawError):
        model_figures.inl_ratio([bowed(0.0)], [bowed(0.0)])


def draws_text(draws=2, tones=1):
    lines = []
    for k in range(draws):
        lines.append(f"before {k} " + " ".join(f"{v:.6f}" for v in bowed(1.0)))
        lines.append(f"cal {k} done 6400")
        lines.append(f"counts {k} " + " ".join(["850"] * 14) + " 68")
        lines.append(f"after {k} " + " ".join(f"{v:.6f}" for v in bowed(0.5)))
        if k < tones:
            lines.append(f"tone {k} " + " ".join(f"{v:.6f}" for v in tone()))
    lines += [f"draws = {draws}", "model/bp_model_tb.sv:150: $finish called at 1 (1ps)"]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_draw():
    result = model_figures.parse(draws_text(), 2, 1)
    assert result[0]["cal"] == "done" and result[1]["cycles"] == 6400
    assert len(result[0]["tone"]) == N and "tone" not in result[1]
    assert list(result[1]["counts"][-2:]) == [850, 68]
    ratio = model_figures.inl_ratio([draw["before"] for draw in result], [draw["after"] for draw in result])[0]
    assert ratio == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("draws = 2", "draws = 3"),                   # another count of draws
    lambda t: t.replace("draws = 2\n", ""),                          # stopped early
    lambda t: t.replace("cal 1 done 6400\n", ""),                    # a line missing
    lambda t: t.replace("cal 1 done", "cal 0 done"),                 # a line repeated
    lambda t: t.replace("counts 0 850", "counts 0 8x0"),             # garbled number
    lambda t: t.replace("cal 0 done", "cal 0 finished"),             # unknown outcome
    lambda t: t + "spare line\n",                                    # unparsed line
    lambda t: "ERROR bp_dac_model: something\n" + t,
])
def test_parse_fails_on_garbled_output(edit):
    with pytest.raises(model_figures.DrawError):
        model_figures.parse(edit(draws_text()), 2, 1)


def test_parse_fails_on_a_short_sweep_or_a_tone_not_asked_for():
    lines = draws_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    with pytest.raises(model_figures.DrawError):
        model_figures.parse("\n".join(lines) + "\n", 2, 1)
    with pytest.raises(model_figures.DrawError):
        model_figures.parse(draws_text(2, 2), 2, 1)
