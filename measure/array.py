import os
import sys
from pathlib import Path

import numpy as np

HALF = [f"h{i}" for i in range(14)]
BINARY = {"b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1}
WEIGHTS = dict({h: 16 for h in HALF}, **BINARY)


class ArrayError(ValueError):
    pass


def read_currents(path):
    """{cell: A} from the wrdata file of the bench's operating point."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ArrayError(f"cannot read {path}: {error}") from None
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise ArrayError(f"{path} holds no header and single row of equal length")
    try:
        row = [float(word) for word in lines[1]]
    except ValueError:
        raise ArrayError(f"{path} has a value that is no number") from None
    found = {}
    for name, value in zip(lines[0], row):
        name = name.lower()
        if name.startswith("i(vs_") and name.endswith(")"):
            found[name[5:-1]] = value
    missing = sorted(set(WEIGHTS) - set(found))
    if missing:
        raise ArrayError(f"{path} lacks the currents of {', '.join(missing)}")
    return {cell: found[cell] for cell in WEIGHTS}


def figures(currents):
    """Deviations in % of each weight, the mean carry DNL and the worst one in natural order, in LSB."""
    current = {cell: currents[cell] for cell in WEIGHTS}
    values = np.array(list(current.values()))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ArrayError("every cell current must be a positive number (the cell steers to IOUTP)")
    lsb = values.sum() / sum(WEIGHTS.values())
    deviation = {cell: 100 * (current[cell] / (WEIGHTS[cell] * lsb) - 1) for cell in WEIGHTS}
    binary = sum(current[cell] for cell in BINARY)
    pairs = [current[HALF[2 * k]] + current[HALF[2 * k + 1]] for k in range(7)]
    carries = [(pair - binary) / lsb - 1 for pair in pairs]
    return deviation, abs(float(np.mean(carries))), max(abs(c) for c in carries)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deviation, carry, worst = figures(read_currents(folder / "array.dat"))
    except ArrayError as error:
        print(f"measure.array: {error}", file=sys.stderr)
        return 1
    for cell, value in deviation.items():
        print(f"dev_{cell}_pct = {value:.5f}")
    print(f"carry_dnl_lsb = {carry:.6f}")
    print(f"carry_dnl_worst_lsb = {worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
