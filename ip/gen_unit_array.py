#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

USAGE = "usage: python3 ip/gen_unit_array.py [FOLDER]  (writes FOLDER/unit_array.spice, default ip/)"

# UNIT DEVICE
# W*L = 4.2 um^2 >= 4 um^2 keeps sigma(I)/I near 2 % at ss, -40 C (design review R3).
UNIT_WIDTH = 3.0
UNIT_LENGTH = 1.4
DIFFUSION = 0.34                    # source and drain strip of the kit's nmos cell
DEVICE_HEIGHT = UNIT_LENGTH + 2 * DIFFUSION
UNIT_CURRENT = 15.625e-6

# CELLS
HALF = [f"h{i}" for i in range(14)]
BINARY = ["b4", "b3", "b2", "b1", "b0"]
UNITS = dict({h: 16 for h in HALF}, b4=16, b3=8, b2=4, b1=2, b0=1)
PORT_ORDER = HALF + BINARY
DUMMY = ".."
GRID = 16                           # positions 1..16; the dummy ring takes rows and columns 0 and 17
RING = GRID + 2
CENTRE = (GRID + 1) / 2
CENTRE_DUMMY = (9, 9)
B0_PLACE = (8, 8)                   # the centre dummy's mirror

# GEOMETRY (um)
# Rows are placed in pairs about a shared drain channel: even rows have their source below, odd rows above,
# so every mirror pair holds one unit of each orientation. Strap k joins the sources of rows 2k - 1 and 2k.
PITCH_X = 4.2
TAP_HEIGHT = 0.36
TAP_GAP = 0.5
STRAP_OVERLAP = 0.6                 # strap over the source side of the device, short of the gate contact
STRAP_HEIGHT = TAP_HEIGHT + 2 * (TAP_GAP + STRAP_OVERLAP)
TRACKS = 1 + len(PORT_ORDER)        # VBN, then one track a cell in every channel
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.52
CHANNEL_MARGIN = 0.45
CHANNEL_HEIGHT = 2 * CHANNEL_MARGIN + (TRACKS - 1) * TRACK_PITCH + TRACK_WIDTH
PITCH_PAIR = TAP_HEIGHT + 2 * TAP_GAP + 2 * DEVICE_HEIGHT + CHANNEL_HEIGHT
STRAPS = RING // 2 + 1
BUS_GAP = 3.0                       # column 0's diffusion to the VSS bus
BUS_WIDTH = 4.5                     # sets the bowl so that the centre, where b0 is, sits at the mean drop
BAR_WIDTH = 10.0

# Sheet resistance, typical (ohm/sq): RPSQ of libs.tech/parasitics/itf/sg13g2_typ.itf in the kit, the same
# as `resist` of libs.tech/magic/ihp-sg13g2-extract.tech. Vias are left out: every joint is an array.
METAL1_SHEET = 0.110
METAL_SHEET = 0.088                 # Metal2 to Metal5
BUS_SHEET = 1 / (1 / METAL1_SHEET + 4 / METAL_SHEET)

DROP_RULE = 20e-6                   # V, each cell's mean drop against the array's mean
DROP_TARGET = 5e-6                  # V, where the swap search stops


def unit_x(column):
    """Centre of the unit's diffusion."""
    return column * PITCH_X + UNIT_WIDTH / 2


def strap_y(strap):
    return strap * PITCH_PAIR


def strap_of(row):
    return (row + 1) // 2


def source_below(row):
    return row % 2 == 0


def array_centre_x():
    return (unit_x(0) + unit_x(RING - 1)) / 2


def bus_inner_x(side):
    """Inner edge of the left (-1) or right (+1) VSS bus."""
    return array_centre_x() + side * (array_centre_x() + BUS_GAP)


def is_dummy_place(row, column):
    return row in (0, RING - 1) or column in (0, RING - 1) or (row, column) == CENTRE_DUMMY


# STRAP MODEL
def strap_network(strap_sheet=METAL1_SHEET, bus_sheet=BUS_SHEET, bar_sheet=METAL_SHEET):
    """Resistors (node, node, ohm) of the drawn VSS: straps, side buses fed at mid-height, the Metal5 bar."""
    resistors = []
    for strap in range(STRAPS):
        for column in range(RING - 1):
            resistors.append((("strap", strap, column), ("strap", strap, column + 1),
                              strap_sheet * PITCH_X / STRAP_HEIGHT))
        for side, column in ((-1, 0), (1, RING - 1)):
            reach = abs(unit_x(column) - bus_inner_x(side))
            resistors.append((("strap", strap, column), ("bus", side, strap),
                              (strap_sheet * reach + bus_sheet * BUS_WIDTH / 2) / STRAP_HEIGHT))
    middle = (STRAPS - 1) / 2
    for side in (-1, 1):
        for strap in range(STRAPS - 1):
            if strap < middle < strap + 1:
                half = bus_sheet * PITCH_PAIR / 2 / BUS_WIDTH
                resistors.append((("bus", side, strap), ("feed", side), half))
                resistors.append((("feed", side), ("bus", side, strap + 1), half))
            else:
                resistors.append((("bus", side, strap), ("bus", side, strap + 1), bus_sheet * PITCH_PAIR / BUS_WIDTH))
        reach = abs(bus_inner_x(side) - side * BUS_WIDTH / 2 - array_centre_x())
        resistors.append((("feed", side), ("port",), bar_sheet * reach / BAR_WIDTH))
    return resistors


def node_voltages(resistors, currents, ground=("port",)):
    """Nodal analysis: currents {node: A} drawn to ground through the network."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {ground})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        for x, y in ((a, b), (b, a)):
            if x != ground:
                conductance[index[x], index[x]] += 1 / ohms
                if y != ground:
                    conductance[index[x], index[y]] -= 1 / ohms
    drawn = np.zeros(len(nodes))
    for node, amperes in currents.items():
        drawn[index[node]] += amperes
    return dict(zip(nodes, np.linalg.solve(conductance, drawn))) | {ground: 0.0}


def drop_map():
    """{(row, column): V} of every unit's source, each active unit drawing UNIT_CURRENT."""
    currents = {}
    for row in range(RING):
        for column in range(RING):
            if not is_dummy_place(row, column):
                node = ("strap", strap_of(row), column)
                currents[node] = currents.get(node, 0) + UNIT_CURRENT
    voltages = node_voltages(strap_network(), currents)
    return {(row, column): voltages[("strap", strap_of(row), column)] for row in range(RING) for column in range(RING)}


def deviations(grid, drops):
    """{cell: V} of each cell's mean drop against the mean over all 255 units."""
    units = [p for p, owner in grid.items() if owner != DUMMY]
    mean = sum(drops[p] for p in units) / len(units)
    return {cell: sum(drops[p] for p in grid if grid[p] == cell) / UNITS[cell] - mean for cell in PORT_ORDER}


# PLACEMENT
def mirror(place):
    return (GRID + 1 - place[0], GRID + 1 - place[1])


def squared_radius(place):
    return (place[0] - CENTRE) ** 2 + (place[1] - CENTRE) ** 2


def mirror_pairs():
    pairs = [(p, mirror(p)) for p in ((r, c) for r in range(1, GRID + 1) for c in range(1, GRID + 1)) if p < mirror(p)]
    return sorted(pairs, key=lambda pair: (squared_radius(pair[0]), math.atan2(pair[0][0] - CENTRE, pair[0][1] - CENTRE)))


def deal(pairs, cells):
    """Round robin over the cells, in an order reversed every round."""
    owner, left, queue, round_number = {}, {cell: UNITS[cell] // 2 for cell in cells}, list(pairs), 0
    while queue:
        for cell in cells if round_number % 2 == 0 else cells[::-1]:
            if left[cell] and queue:
                owner[queue.pop(0)] = cell
                left[cell] -= 1
        round_number += 1
    return owner


def swap_search(owner, fixed, pair_drop, mean):
    """Swap pairs between cells, the best swap each time, until every cell lies within DROP_TARGET."""
    owner = dict(owner)
    movable = sorted(pair for pair in owner if owner[pair] not in fixed)

    def spread(found):
        return {cell: sum(pair_drop[p] for p in found if found[p] == cell) / (UNITS[cell] // 2) - mean
                for cell in set(found.values())}

    while True:
        error = spread(owner)
        worst = max(map(abs, error.values()))
        if worst <= DROP_TARGET:
            return owner
        best = (worst, sum(e * e for e in error.values())), None
        for i, first in enumerate(movable):
            for second in movable[i + 1:]:
                a, b = owner[first], owner[second]
                if a == b:
                    continue
                step = pair_drop[second] - pair_drop[first]
                trial = dict(error)
                trial[a] += step / (UNITS[a] // 2)
                trial[b] -= step / (UNITS[b] // 2)
                score = (max(map(abs, trial.values())), sum(e * e for e in trial.values()))
                if score < best[0]:
                    best = score, (first, second)
        if best[1] is None:
            raise RuntimeError(f"the swap search stops at {worst * 1e6:.2f} uV")
        first, second = best[1]
        owner[first], owner[second] = owner[second], owner[first]


def placement():
    """{(row, column): cell or DUMMY} on the 1..16 grid."""
    drops = drop_map()
    grid = {B0_PLACE: "b0", CENTRE_DUMMY: DUMMY}
    pairs = [pair for pair in mirror_pairs() if pair != (B0_PLACE, CENTRE_DUMMY)]
    pair_drop = {pair: (drops[pair[0]] + drops[pair[1]]) / 2 for pair in pairs}
    units = [p for pair in pairs for p in pair] + [B0_PLACE]
    mean = sum(drops[p] for p in units) / len(units)

    # b4 on the eight pairs at the mean squared radius (42.5 pitch^2), when they hold the rule
    outer = [pair for pair in pairs if squared_radius(pair[0]) == 42.5]
    fixed = {"b4"} if abs(sum(pair_drop[p] for p in outer) / len(outer) - mean) <= DROP_TARGET else set()
    cells = ["b1", "b2", "b3"] + HALF + ([] if fixed else ["b4"])
    owner = deal([pair for pair in pairs if not fixed or pair not in outer], cells)
    owner |= {pair: "b4" for pair in outer} if fixed else {}
    owner = swap_search(owner, fixed, pair_drop, mean)

    for pair, cell in owner.items():
        grid[pair[0]] = grid[pair[1]] = cell
    return grid


# NETLIST
def device(name, drain, gate):
    area = UNIT_WIDTH * DIFFUSION
    perimeter = 2 * (UNIT_WIDTH + DIFFUSION)
    return (f"{name} {drain} {gate} VSS VSS sg13_lv_nmos w={UNIT_WIDTH:g}u l={UNIT_LENGTH:g}u ng=1 "
            f"as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u")


def netlist():
    grid = placement()
    error = deviations(grid, drop_map())
    lines = [
        "* Generated by ip/gen_unit_array.py (python3 ip/gen_unit_array.py); edit the script, not this file.",
        f"* Worst cell's mean VSS drop from the array's mean: {max(map(abs, error.values())) * 1e6:.2f} uV",
        "* Map as drawn, row 0 at the bottom (half cells by number, B4..B0 binary, .. dummy)",
    ]
    for row in range(RING - 1, -1, -1):
        names = []
        for column in range(RING):
            cell = grid.get((row, column), DUMMY)
            names.append(cell if cell == DUMMY else (cell[1:] if cell.startswith("h") else cell.upper()).rjust(2))
        lines.append(f"*   {row:2d} " + " ".join(names))
    lines.append(".subckt unit_array VSS VBN " + " ".join(f"s_{h}" for h in HALF))
    lines.append("+ " + " ".join(f"s_{b}" for b in BINARY))
    lines.append("* W*L = 4.2 um^2 for sigma(I)/I near 2 % at ss, -40 C; L = 1.4 um for output resistance")
    for cell in PORT_ORDER:
        places = sorted(p for p, owner in grid.items() if owner == cell)
        lines.append(f"* {cell}")
        lines += [device(f"xu_{cell}_r{r:02d}c{c:02d}", f"s_{cell}", "VBN") for r, c in places]
    lines.append("* dummies, the ring and the centre")
    for r, c in sorted(p for p in ((r, c) for r in range(RING) for c in range(RING)) if is_dummy_place(*p)):
        lines.append(device(f"xdum_r{r:02d}c{c:02d}", "VSS", "VSS"))
    lines.append(".ends unit_array")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        raise SystemExit(USAGE)
    folder = Path(argv[0]) if argv else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "unit_array.spice").write_text(netlist())


if __name__ == "__main__":
    main()
