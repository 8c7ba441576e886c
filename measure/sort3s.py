import sys
from pathlib import Path

K_SHIFT = 22
CELLS = 14
PAIRS = 7
COUNT_MAX = 2047


class SortError(ValueError):
    """Counts that the logic would not sort: not 14, not integers, or outside 1..2047."""


def check_counts(counts):
    """The 14 counts as ints; anything else fails."""
    try:
        counts = list(counts)
    except TypeError:
        raise SortError("counts must be a sequence of 14 integers") from None
    if len(counts) != CELLS:
        raise SortError(f"{len(counts)} counts, the logic takes {CELLS}")
    out = []
    for n, c in enumerate(counts):
        if isinstance(c, bool) or not isinstance(c, int):
            if isinstance(c, float) and c.is_integer():
                c = int(c)
            else:
                raise SortError(f"count {n} is {c!r}, not an integer")
        if not 1 <= c <= COUNT_MAX:
            raise SortError(f"count {n} is {c}, outside 1..{COUNT_MAX}")
        out.append(int(c))
    return out


def currents(counts):
    """i_k = 2^22 // c_k, as the logic's divider gives them."""
    return [(1 << K_SHIFT) // c for c in check_counts(counts)]


def stage1(counts):
    """The seven pairs of stage 1, as (cell of rank j, cell of rank 13 - j), j = 0..6, and their sums."""
    cur = currents(counts)
    ranked = sorted(range(CELLS), key=lambda k: (cur[k], k))
    pairs = [(ranked[j], ranked[CELLS - 1 - j]) for j in range(PAIRS)]
    sums = [cur[a] + cur[b] for a, b in pairs]
    return pairs, sums


def order(counts):
    """The seven pairs (a, b) in switching order; a is the cell of the smaller current."""
    pairs, sums = stage1(counts)
    # Stage 2: pair stage-1 ranks j, ranked by (sum, j).
    rank2 = sorted(range(PAIRS), key=lambda j: (sums[j], j))
    groups = [(rank2[m], rank2[PAIRS - 1 - m]) for m in range(3)]   # (smaller, larger)
    single = rank2[3]
    # Stage 3: groups ranked by (group sum, lower stage-1 rank in the group).
    gsum = [sums[lo] + sums[hi] for lo, hi in groups]
    g1, g2, g3 = sorted(range(3), key=lambda m: (gsum[m], min(groups[m])))
    total = sum(sums)
    placed, sequence = 0, []

    def place(j):
        nonlocal placed
        sequence.append(j)
        placed += sums[j]

    for step in (g1, g3, None, g2):
        if step is None:
            place(single)
            continue
        smaller, larger = groups[step]
        r = PAIRS * placed - len(sequence) * total
        first, second = (smaller, larger) if r > 0 else (larger, smaller)
        place(first)
        place(second)
    return [pairs[j] for j in sequence]


def masks(pair_order):
    """The eight LUT entries: entry k is the mask of the cells of the first k pairs."""
    pair_order = list(pair_order)
    if len(pair_order) != PAIRS:
        raise SortError(f"{len(pair_order)} pairs, the LUT takes {PAIRS}")
    cells = [c for pair in pair_order for c in pair]
    if len(cells) != CELLS or sorted(cells) != list(range(CELLS)):
        raise SortError(f"the pairs {pair_order} do not hold each of the 14 cells once")
    out, mask = [0], 0
    for a, b in pair_order:
        mask |= (1 << a) | (1 << b)
        out.append(mask)
    return out


def natural_order():
    """The order after reset: (0, 1), (2, 3), ... (12, 13)."""
    return [(2 * p, 2 * p + 1) for p in range(PAIRS)]


def natural_masks():
    """The LUT after reset."""
    return masks(natural_order())


def read_counts(path):
    """14 counts from a text file: integers separated by white space; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise SortError(f"{path}: no such count file")
    words = []
    for line in path.read_text().splitlines():
        words += line.split("#", 1)[0].split()
    try:
        values = [int(w) for w in words]
    except ValueError:
        raise SortError(f"{path}: a word that is not an integer") from None
    return check_counts(values)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.sort3s COUNTS_FILE", file=sys.stderr)
        return 2
    counts = read_counts(argv[0])
    pair_order = order(counts)
    print("order = " + " ".join(f"({a},{b})" for a, b in pair_order))
    print("masks = " + " ".join(f"{m:04x}" for m in masks(pair_order)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
