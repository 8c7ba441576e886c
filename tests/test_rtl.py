import random
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import counts, rtl_sort, sort3s

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("sort3s_*.txt"))


@pytest.fixture(scope="module")
def sort_folder(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("sort3s")
    rtl_sort.compile_bench(workdir)
    return workdir


@pytest.fixture(scope="module")
def case_vvp(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("cases") / "logic_cases.vvp"
    sources = [str(ROOT / "benches" / "logic_cases_tb.sv")] + rtl_sort.logic_sources()
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(vvp), *sources], check=True, capture_output=True)
    return vvp


def run_case(vvp, case):
    run = subprocess.run(["vvp", "-n", str(vvp), f"+case={case}"], capture_output=True, text=True,
                         timeout=60, check=True)
    assert "ERROR" not in run.stdout
    return run.stdout.splitlines()


def figures(lines):
    out = {}
    for line in lines:
        name, sep, value = line.partition(" = ")
        if sep and name not in ("arm", "osc_rise", "window"):
            out[name] = value
    return out


def test_case_files_exist():
    assert len(CASES) >= 3


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_cases_match_reference(path, sort_folder):
    cell_counts = sort3s.read_counts(path)
    order, masks = rtl_sort.rtl_order(cell_counts, sort_folder)
    assert order == sort3s.order(cell_counts)
    assert masks == sort3s.masks(order)


@pytest.mark.parametrize("seed", range(1, 13))
def test_seeded_random_counts_match_reference(seed, sort_folder):
    rng = random.Random(seed)
    if seed % 3 == 0:
        cell_counts = [rng.randint(1, 2047) for _ in range(14)]
    elif seed % 3 == 1:
        cell_counts = [rng.randint(845, 855) for _ in range(14)]     # many ties
    else:
        cell_counts = [max(1, round(rng.gauss(850, 17))) for _ in range(14)]
    order, masks = rtl_sort.rtl_order(cell_counts, sort_folder)
    assert order == sort3s.order(cell_counts)
    assert masks == sort3s.masks(order)


def test_sort_takes_the_same_cycles_for_any_counts(sort_folder):
    cases = ([850 + k for k in range(14)], [1] * 14, [2047 - 97 * k for k in range(14)])
    runs = [rtl_sort.rtl_run(case, sort_folder) for case in cases]
    assert len({run["sort_cycles"] for run in runs}) == 1
    # back to back, stage 1 ranks a count in 19 cycles at most (the pick, 14 positions, 4 of latency),
    # and the divider keeps a current every 13 cycles at most
    assert all(run["div_cycles"] <= 14 * 19 + 1 for run in runs)


def test_rtl_sort_rejects_garbled_output():
    good = "div_cycles = 3\nsort_cycles = 35\norder = " + " ".join(
        f"({a},{b})" for a, b in sort3s.natural_order()) + "\nmasks = " + " ".join(
        f"{m:04x}" for m in sort3s.natural_masks()) + "\n"
    assert rtl_sort.parse(good)["order"] == sort3s.natural_order()
    for bad in [good.replace("sort_cycles = 35\n", ""), good + "something else\n",
                good.replace("(12,13)", "(12,13) (1,2)"), good.replace("3fff", "3ff"),
                good + "ERROR bench failed\n", good.replace("= 35", "= x")]:
        with pytest.raises(rtl_sort.RtlError):
            rtl_sort.parse(bad)


def test_rtl_sort_rejects_garbled_counts(sort_folder):
    with pytest.raises(sort3s.SortError):
        rtl_sort.rtl_order([850] * 13, sort_folder)


def test_error_cases(case_vvp):
    found = figures(run_case(case_vvp, "errors"))
    assert found["failures"] == "0"


def test_windows_match_counts_from_edges(case_vvp):
    # full run at N_TARGET = 850, against measure/counts.py on the same edges
    lines = run_case(case_vvp, "windows")
    found = figures(lines)
    assert found["failures"] == "0"

    rise0, period = float(found["clk_rise0"]), float(found["clk_period"])
    n = np.arange(20000)
    rise, fall = rise0 + period * n, rise0 + period / 2 + period * n

    windows, window = [], None
    for line in lines:
        name, _, value = line.partition(" = ")
        if name == "arm":
            window = {"arm": float(value), "osc": []}
        elif name == "osc_rise":
            window["osc"].append(float(value))
        elif name == "window":
            window["periods"], window["count"] = map(int, value.split())
            windows.append(window)

    assert len(windows) == 15                                  # probe and 14 cells
    assert windows[0]["periods"] == 8
    m = counts.m_from_probe(windows[0]["count"], 850)
    assert all(window["periods"] == m for window in windows[1:])
    for window in windows:
        assert window["count"] == counts.expected_count(rise, fall, window["osc"], window["arm"], window["periods"])

