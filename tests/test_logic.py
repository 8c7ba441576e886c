import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure import sort3s

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
import logic_cases  # noqa: E402
from logic_cases import CaseError  # noqa: E402

HAND = [800, 900, 1000, 1100, 1200, 1300, 1400, 1500, 1600, 1700, 1800, 1900, 2000, 2047]
FINISH = "benches/logic_tb.sv:395: $finish called at 26064010 (1ps)\n"


def hexes(pairs):
    return " ".join(f"{m:04x}" for m in sort3s.masks(pairs))


def tagged(tag, pairs, counts=HAND):
    return f"{tag}_counts = {' '.join(map(str, counts))}\n{tag}_masks = {hexes(pairs)}\n"


# PARAMETER FILE
def test_nominal_parameters_hold_every_key():
    lines = logic.read_parameters(logic.NOMINAL)
    assert set(lines) == set(logic.KEYS)
    assert len(lines["cells_ua"].split()) == 20


def test_variant_changes_one_cell_only():
    lines = logic.read_parameters(logic.NOMINAL)
    before = lines["cells_ua"].split()
    text = logic.variant(lines, {"cells_ua": (5, 500.0)})
    after = re.search(r"^cells_ua .*$", text, re.M).group(0).split()
    assert float(after[6]) == 2 * float(before[6])
    assert after[:6] == before[:6] and after[7:] == before[7:]
    assert text.count("\n") == len(logic.KEYS)
    assert logic.variant(lines, {}) == "\n".join(lines[key] for key in logic.KEYS) + "\n"


@pytest.mark.parametrize("change", [
    lambda t: t.replace("seed 7\n", ""),                                # a key missing
    lambda t: t + "seed 8\n",                                           # a key twice
    lambda t: t + "colour 3\n",                                         # an unknown key
    lambda t: t.replace("cells_ua 250 ", "cells_ua "),                  # 18 currents
    lambda t: t.replace("cells_ua 250 ", "cells_ua -250 "),             # a negative one
    lambda t: t.replace("cells_ua 250 ", "cells_ua 2x0 "),              # garbled
])
def test_garbled_parameter_files_fail(tmp_path, change):
    path = tmp_path / "params.txt"
    path.write_text(change(logic.NOMINAL.read_text()))
    with pytest.raises(CaseError):
        logic.read_parameters(path)


# FIGURES
def test_case_failures_add_the_checks_and_the_order():
    order = sort3s.order(HAND)
    swapped = [order[1], order[0]] + order[2:]
    found = logic_cases.parse("failures = 2\n" + tagged("full", swapped) + FINISH, "full")
    assert logic.case_failures(found, "full", ["full"]) == 2 + 2
    found = logic_cases.parse("failures = 4\n" + tagged("full", order) + FINISH, "full")
    assert logic.case_failures(found, "full", ["full"]) == 4
    assert logic.case_failures(found, "full", []) == 4


def test_case_failures_reject_missing_or_garbled_read_back():
    found = logic_cases.parse("failures = 0\n" + tagged("c3a", sort3s.order(HAND)) + FINISH, "c3")
    with pytest.raises(CaseError):
        logic.case_failures(found, "c3", ["c3a", "c3b"])
    found["c3a_counts"] = found["c3a_counts"].replace("800", "8oo")
    with pytest.raises(CaseError):
        logic.case_failures(found, "c3", ["c3a"])
    with pytest.raises(CaseError):
        logic.case_failures({"full_counts": "1 2", "full_masks": "0000"}, "full", ["full"])


def test_reset_figures_known_answer():
    assert logic.reset_figures({"unknown_outputs": "2", "reset_value_err": "0"}) == \
        {"unknown_outputs": 2, "reset_value_err": 0}
    assert logic.reset_figures({"unknown_outputs": "4", "reset_value_err": "1"})["unknown_outputs"] == 4


@pytest.mark.parametrize("found", [{"unknown_outputs": "0"}, {"reset_value_err": "0"},
                                   {"unknown_outputs": "62", "reset_value_err": "0"},
                                   {"unknown_outputs": "x", "reset_value_err": "0"}])
def test_reset_figures_reject_missing_or_impossible(found):
    with pytest.raises(CaseError):
        logic.reset_figures(found)


# THE BENCH'S RUNS
def fake_icarus(monkeypatch, outputs, returncode=0, stderr=""):
    """Icarus stand-in: each case prints outputs(case, plusargs)."""
    seen = []

    def run(command, **_):
        if command[0] == "iverilog":
            Path(command[command.index("-o") + 1]).write_text("")
            return subprocess.CompletedProcess(command, 0, "", "")
        case = next(arg for arg in command if arg.startswith("+case="))[6:]
        seen.append((case, [arg for arg in command if arg.startswith("+")]))
        return subprocess.CompletedProcess(command, returncode, outputs(case), stderr)

    monkeypatch.setattr(logic_cases.subprocess, "run", run)
    return seen


def good(case, order=None):
    if case == "reset":
        return "unknown_outputs = 0\nreset_value_err = 0\n" + FINISH
    tags = dict((c, t) for c, _, _, t in logic.CASES)[case]
    return "failures = 1\n" + "".join(tagged(tag, order or sort3s.order(HAND)) for tag in tags) + FINISH


def test_bench_adds_every_case(monkeypatch, capsys):
    seen = fake_icarus(monkeypatch, good)
    assert logic.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [f"failures = {len(logic.CASES)}", "unknown_outputs = 0",
                                                    "reset_value_err = 0"]
    assert [case for case, _ in seen] == [case for case, _, _, _ in logic.CASES] + ["reset"]
    args = dict(seen)["no_edge"]
    assert f"+cell={logic.DEAD}" in args and any(a.endswith("model_no_edge.txt") for a in args)
    assert not any(a.startswith("+cell=") for a in dict(seen)["full"])


def test_bench_counts_a_wrong_order(monkeypatch, capsys):
    order = sort3s.order(HAND)
    swapped = order[:5] + [order[6], order[5]]
    fake_icarus(monkeypatch, lambda case: good(case, swapped if case == "c3" else None))
    assert logic.main([]) == 0
    # c3 has two read-backs, each with two pairs out of place
    assert capsys.readouterr().out.splitlines()[0] == f"failures = {len(logic.CASES) + 4}"


def test_each_case_gets_its_own_parameters(tmp_path, monkeypatch):
    fake_icarus(monkeypatch, good)
    assert logic.main([str(tmp_path)]) == 0
    dead = logic.read_parameters(tmp_path / "model_no_edge.txt")["cells_ua"].split()
    full = logic.read_parameters(tmp_path / "model_full.txt")["cells_ua"].split()
    assert float(dead[1 + logic.DEAD]) < 1e-3 * float(full[1 + logic.DEAD])
    strong = logic.read_parameters(tmp_path / "model_outlier.txt")["cells_ua"].split()
    assert float(strong[1 + logic.STRONG]) == pytest.approx(1.3 * float(full[1 + logic.STRONG]))


@pytest.mark.parametrize("outputs, returncode, stderr", [
    (good, 1, ""),
    (good, 0, "VCD warning\n"),
    (lambda case: good(case).replace(FINISH, ""), 0, ""),
    (lambda case: good(case).replace("failures = 1\n", ""), 0, ""),
    (lambda case: good(case).replace("failures = 1", "failures = -1"), 0, ""),
    (lambda case: good(case).replace("reset_value_err = 0\n", ""), 0, ""),
])
def test_bench_fails_on_bad_runs(monkeypatch, capsys, outputs, returncode, stderr):
    fake_icarus(monkeypatch, outputs, returncode, stderr)
    assert logic.main([]) == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_on_a_garbled_parameter_file(tmp_path, monkeypatch, capsys):
    fake_icarus(monkeypatch, good)
    bad = tmp_path / "params.txt"
    bad.write_text(logic.NOMINAL.read_text().replace("ring_stop 0\n", ""))
    assert logic.main([], nominal=bad) == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_when_icarus_cannot_compile(tmp_path, capsys):
    assert logic.main([str(tmp_path / "a")], testbench=tmp_path / "no_such_tb.sv") == 1
    assert capsys.readouterr().out == ""
