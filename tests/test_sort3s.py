from pathlib import Path

import pytest

from measure import sort3s

CASES = Path(__file__).parent / "cases"
HAND = [800, 900, 1000, 1100, 1200, 1300, 1400, 1500, 1600, 1700, 1800, 1900, 2000, 2047]


def test_hand_worked_case():
    # currents 2^22 // c, worked by hand
    assert sort3s.currents(HAND) == [5242, 4660, 4194, 3813, 3495, 3226, 2995, 2796, 2621, 2467,
                                     2330, 2207, 2097, 2049]
    # Stage 1: cell 13 has the smallest current, so rank j is cell 13 - j and pair j = (13 - j, j).
    pairs, sums = sort3s.stage1(HAND)
    assert pairs == [(13, 0), (12, 1), (11, 2), (10, 3), (9, 4), (8, 5), (7, 6)]
    assert sums == [7291, 6757, 6401, 6143, 5962, 5847, 5791]
    # Stage 2: the sums ascend P6 P5 P4 P3 P2 P1 P0, giving groups {P6, P0} 13082, {P5, P1} 12604,
    # {P4, P2} 12363 and S = P3. Stage 3: G1 = {P4, P2}, G2 = {P5, P1}, G3 = {P6, P0}, T = 44192.
    # G1 has r = 0, larger (P2) first. G3 has r = 7 * 12363 - 2 * 44192 = -1843, larger (P0) first.
    # S = P3. G2 has r = 2 * 44192 - 7 * 12604 = 156 > 0, smaller (P5) first.
    assert sort3s.order(HAND) == [(11, 2), (9, 4), (13, 0), (7, 6), (10, 3), (8, 5), (12, 1)]
    assert sort3s.order(sort3s.read_counts(CASES / "sort3s_hand.txt")) == sort3s.order(HAND)


def test_masks_of_hand_case():
    masks = sort3s.masks(sort3s.order(HAND))
    assert masks[0] == 0 and masks[7] == 0x3FFF
    assert masks[1] == (1 << 11) | (1 << 2)
    assert masks[2] == masks[1] | (1 << 9) | (1 << 4)
    assert [bin(m).count("1") for m in masks] == [0, 2, 4, 6, 8, 10, 12, 14]


def test_natural_masks():
    assert sort3s.natural_order() == [(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11), (12, 13)]
    assert sort3s.natural_masks() == [0, 0x3, 0xF, 0x3F, 0xFF, 0x3FF, 0xFFF, 0x3FFF]


def test_ties_r7_case():
    # With every count equal, each stage takes its tie rule and r = 0 puts the larger pair first.
    counts = sort3s.read_counts(CASES / "sort3s_ties_r7.txt")
    assert sort3s.order(counts) == [(6, 7), (0, 13), (4, 9), (2, 11), (3, 10), (5, 8), (1, 12)]


def test_stage1_tie_takes_lower_cell_first():
    counts = [900] * 14
    counts[3] = counts[8] = 1000           # the two smallest currents, equal
    pairs, _ = sort3s.stage1(counts)
    assert pairs[0][0] == 3 and pairs[1][0] == 8
    counts[3], counts[8] = 1001, 1000      # unequal, one way: cell 3 is now the smallest current
    assert sort3s.stage1(counts)[0][0][0] == 3
    counts[3], counts[8] = 1000, 1001      # and the other way
    assert sort3s.stage1(counts)[0][0][0] == 8


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_values_in_both_orders(swap):
    # The largest count is paired with the smallest, whichever index holds it, so swapping the two
    # counts swaps the two cells in the order.
    counts = list(HAND)
    if swap:
        counts[0], counts[13] = counts[13], counts[0]
    order = sort3s.order(counts)
    flat = [c for pair in order for c in pair]
    big, small = (0, 13) if swap else (13, 0)
    assert (big, small) in order
    plain = sort3s.order(HAND)
    if swap:
        relabel = {0: 13, 13: 0}
        assert order == [tuple(relabel.get(c, c) for c in pair) for pair in plain]
    assert sorted(flat) == list(range(14))


def test_current_differs_for_adjacent_counts():
    # With 2^22, counts up to 2047 never share a current, and ranking by count agrees with ranking by
    # current (design review R14).
    currents = [(1 << 22) // c for c in range(1, 2048)]
    assert all(a > b for a, b in zip(currents, currents[1:]))


def test_r_sign_picks_the_pair():
    # one count moved so that G2's r changes sign and its first pair flips
    base = sort3s.order(HAND)
    assert base[5] == (8, 5)                  # r = 156 > 0: smaller first
    counts = list(HAND)
    counts[1] = 880                           # P1 larger: G2's sum rises, r turns negative
    order = sort3s.order(counts)
    assert order[5] == (12, 1) and order[6] == (8, 5)


@pytest.mark.parametrize("counts", [
    [850] * 13,                               # 13 counts
    [850] * 15,                               # 15 counts
    [850] * 13 + [0],                         # a zero count
    [850] * 13 + [-5],                        # a negative count
    [850] * 13 + [2048],                      # past 11 bits
    [850] * 13 + [850.5],                     # not an integer
    [850] * 13 + ["850"],                     # not a number
    None,
])
def test_garbled_counts_fail(counts):
    with pytest.raises(sort3s.SortError):
        sort3s.order(counts)


def test_garbled_order_fails():
    with pytest.raises(sort3s.SortError):
        sort3s.masks([(0, 1)] * 7)
    with pytest.raises(sort3s.SortError):
        sort3s.masks(sort3s.natural_order()[:6])


def test_count_file_errors(tmp_path):
    with pytest.raises(sort3s.SortError):
        sort3s.read_counts(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("850 " * 13 + "x\n")
    with pytest.raises(sort3s.SortError):
        sort3s.read_counts(bad)
    short = tmp_path / "short.txt"
    short.write_text("# comment\n" + "850 " * 13 + "\n")
    with pytest.raises(sort3s.SortError):
        sort3s.read_counts(short)
