from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PRELOAD = ROOT / "tests" / "cases" / "top_preload.txt"

# CLOCK
# Rising edges come at T_RISE0 + PERIOD * cycle, and the drivers latch on the falling edge 2 ns later.
PERIOD = 4e-9
T_RISE0 = 2e-9
T_SET = 0.6e-9                 # inputs for a cycle change this long after the cycle starts

# SEQUENCE
RESET_CYCLES = 2
WRITE0 = 5                     # first count-port write, 12 counts then M, one a cycle
START_CYCLES = (20, 21, 22)    # CAL_START high
CAL_N = 2
N_TARGET = 50

# Start the ramp 9 cycles after the logic finishes in Icarus (cycle 225 with the ring anywhere from 34 to
# 48 MHz, set by the background division of the written counts). CAL_DONE can then move by 1 cycle before
# the 8-cycle margin of tests/cases/top_sequence_tb.sv fails.
RAMP0 = 234
RAMP_CODES = list(range(0, 256, 4))
READ_ADDRS = list(range(15))   # counts 0..13 and M, read back during the ramp
TAIL_CYCLES = 2
T_STOP = (RAMP0 + len(RAMP_CODES) + TAIL_CYCLES) * PERIOD


class PlanError(ValueError):
    """A preload file that is missing or does not hold 12 counts of cells 2..13 and M."""


def read_preload(path=PRELOAD):
    """({cell: count} of cells 2..13 in the order written, M) from lines 'cell count' and 'M value'."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such preload file")
    counts, m = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise PlanError(f"{path}:{number}: expected 'cell count' or 'M value', got {line!r}")
        key, value = words
        try:
            value = int(value)
        except ValueError:
            raise PlanError(f"{path}:{number}: {value!r} is not an integer") from None
        if key == "M":
            if m is not None or not 1 <= value <= 127:
                raise PlanError(f"{path}:{number}: M given twice or outside 1..127")
            m = value
            continue
        try:
            cell = int(key)
        except ValueError:
            raise PlanError(f"{path}:{number}: {key!r} is not a cell number") from None
        if not 2 <= cell <= 13 or cell in counts or not 1 <= value <= 2047:
            raise PlanError(f"{path}:{number}: cell {cell} outside 2..13, repeated, or count outside 1..2047")
        counts[cell] = value
    if sorted(counts) != list(range(2, 14)) or m is None:
        raise PlanError(f"{path}: needs counts of cells 2..13 and M")
    return counts, m


def t_set(cycle):
    return cycle * PERIOD + T_SET


def t_rise(cycle):
    return T_RISE0 + cycle * PERIOD


def write_cycles(counts):
    """[(cycle, address, data)] of the count-port writes: the 12 counts, then M."""
    cells, m = counts
    writes = [(WRITE0 + k, cell, value) for k, (cell, value) in enumerate(cells.items())]
    writes.append((WRITE0 + len(writes), 14, m))
    return writes


def read_cycles():
    """[(cycle, address)] of the read-backs, each valid on CNT_RDATA at t_rise(cycle) + PERIOD / 2."""
    return [(RAMP0 + k, address) for k, address in enumerate(READ_ADDRS)]


def ramp_cycles():
    """[(cycle, code)], each latched by the drivers at the falling edge of its cycle."""
    return [(RAMP0 + k, code) for k, code in enumerate(RAMP_CODES)]


def last_write_cycle(counts):
    return write_cycles(counts)[-1][0]


def check_plan(counts):
    if last_write_cycle(counts) >= START_CYCLES[0]:
        raise PlanError("the count-port writes run into CAL_START")
    if START_CYCLES[-1] >= RAMP0:
        raise PlanError("CAL_START runs into the ramp")
