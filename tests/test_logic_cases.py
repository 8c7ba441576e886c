import subprocess
import sys
from pathlib import Path

import pytest

from measure import sort3s

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_cases  # noqa: E402
from logic_cases import CaseError  # noqa: E402

HAND = [800, 900, 1000, 1100, 1200, 1300, 1400, 1500, 1600, 1700, 1800, 1900, 2000, 2047]
HAND_MASKS = "0000 0804 0a14 2a15 2ad5 2edd 2ffd 3fff".split()   # order (11,2) (9,4) (13,0) (7,6) (10,3) (8,5) (12,1)
FINISH = "benches/logic_cases_tb.sv:485: $finish called at 215000 (1ps)\n"


def hexes(pairs):
    return [f"{m:04x}" for m in sort3s.masks(pairs)]


# PARSING
def test_parse_known_answer():
    found = logic_cases.parse("check: cell 3 late\nresort_err = 2\nb2b_a_counts = 5 6\n" + FINISH, "x")
    assert found == {"resort_err": "2", "b2b_a_counts": "5 6"}
    assert logic_cases.number(found, "resort_err", "x") == 2


def test_number_keeps_a_factor_of_two():
    assert logic_cases.number({"partial_m_err": "6"}, "partial_m_err", "x") == 6
    assert logic_cases.number({"partial_m_err": "12"}, "partial_m_err", "x") == 12


@pytest.mark.parametrize("text", [
    "resort_err = 2\n",                                   # never finished
    "resort_err = 2\nresort_err = 0\n" + FINISH,          # printed twice
    "resort_err 2\n" + FINISH,
    "ERROR no +case=NAME\n" + FINISH,
    " = 3\n" + FINISH,
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(CaseError):
        logic_cases.parse(text, "x")


@pytest.mark.parametrize("value", ["", "-1", "x", "2.5", "1e3"])
def test_number_rejects_anything_but_a_count(value):
    with pytest.raises(CaseError):
        logic_cases.number({"resort_err": value}, "resort_err", "x")
    with pytest.raises(CaseError):
        logic_cases.number({}, "resort_err", "x")


# LUT ORDER AGAINST THE REFERENCE
def test_pairs_from_hand_masks():
    assert logic_cases.pairs_from_masks(HAND_MASKS) == [frozenset(p) for p in sort3s.order(HAND)]
    assert logic_cases.pairs_from_masks(hexes(sort3s.natural_order()))[6] == frozenset({12, 13})


def test_order_errors_known_answers():
    assert logic_cases.order_errors(HAND, HAND_MASKS) == 0
    order = sort3s.order(HAND)
    swapped = [order[1], order[0]] + order[2:]
    assert logic_cases.order_errors(HAND, hexes(swapped)) == 2
    assert logic_cases.order_errors(HAND, hexes(order[:5] + [order[6], order[5]])) == 2


def test_order_errors_see_a_doubled_count():
    doubled = list(HAND)
    doubled[0] *= 2
    assert logic_cases.order_errors(doubled, HAND_MASKS) == 7
    assert logic_cases.order_errors(doubled, hexes(sort3s.order(doubled))) == 0


def test_a_mask_that_drops_a_cell_holds_no_pair():
    words = list(HAND_MASKS)
    words[2] = "0a10"                 # cell 2 of entry 1 lost, cells 4 and 9 kept
    pairs = logic_cases.pairs_from_masks(words)
    assert pairs[1] == frozenset()
    assert logic_cases.order_errors(HAND, words) == 2


@pytest.mark.parametrize("words", [HAND_MASKS[:7], ["0001"] + HAND_MASKS[1:], HAND_MASKS[:7] + ["zz"],
                                   HAND_MASKS[:7] + ["4000"]])
def test_pairs_from_masks_rejects_garbled_read_back(words):
    with pytest.raises(CaseError):
        logic_cases.pairs_from_masks(words)


def b2b_found(fail="0"):
    counts = " ".join(map(str, HAND))
    order = sort3s.order(HAND)
    return {"b2b_a_counts": counts, "b2b_a_masks": " ".join(HAND_MASKS),
            "b2b_b_counts": counts, "b2b_b_masks": " ".join(hexes([order[1], order[0]] + order[2:])),
            "b2b_c_counts": counts, "b2b_c_masks": " ".join(HAND_MASKS), "b2b_fail": fail}


def test_b2b_errors_add_the_three_runs_and_the_checks():
    assert logic_cases.b2b_errors(b2b_found()) == 2
    assert logic_cases.b2b_errors(b2b_found("3")) == 5


def test_b2b_errors_reject_missing_or_garbled_runs():
    found = b2b_found()
    del found["b2b_c_masks"]
    with pytest.raises(CaseError):
        logic_cases.b2b_errors(found)
    found = b2b_found()
    found["b2b_a_counts"] = found["b2b_a_counts"].replace("800", "8o0")
    with pytest.raises(CaseError):
        logic_cases.b2b_errors(found)
    found = b2b_found()
    found["b2b_a_counts"] = " ".join(map(str, HAND[:13]))
    with pytest.raises(sort3s.SortError):
        logic_cases.b2b_errors(found)


def test_b2b_count_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# cells 1..13\n52 47 53 49 45 51 48\n54 46 48 50 53 44\n")
    assert logic_cases.read_b2b_counts(good)[12] == 44
    for text in ["52 47 53\n", "52 47 53 49 45 51 48 54 46 48 50 53 4x\n"]:
        good.write_text(text)
        with pytest.raises(CaseError):
            logic_cases.read_b2b_counts(good)


# THE BENCH'S EXITS
def fake_icarus(monkeypatch, stdout, returncode=0, stderr=""):
    def run(command, **_):
        if command[0] == "iverilog":
            Path(command[command.index("-o") + 1]).write_text("")
            return subprocess.CompletedProcess(command, 0, "", "")
        return subprocess.CompletedProcess(command, returncode, stdout, stderr)
    monkeypatch.setattr(logic_cases.subprocess, "run", run)


def test_logic_cases_fail_on_a_case_that_stops(monkeypatch, capsys):
    fake_icarus(monkeypatch, "partial_m_err = 0\n" + FINISH, returncode=1)
    assert logic_cases.main([]) == 1
    assert capsys.readouterr().out == ""


def test_logic_cases_fail_when_icarus_cannot_compile(tmp_path, capsys):
    missing = tmp_path / "no_such_tb.sv"
    assert logic_cases.main([str(tmp_path / "b")], testbench=missing) == 1
    assert capsys.readouterr().out == ""
