import math
import re
from pathlib import Path

import numpy as np

HALF, CELLS = 14, 19
UNITS = [16] * HALF + [1, 2, 4, 8, 16]     # in D order: h0..h13, then b0 (1 LSB) .. b4 (16 LSB)
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")


class ParameterError(ValueError):
    """A simulation result or a file that can't give the model's parameters."""


# KIT MISMATCH
def kit_mismatch(path, device="sg13g2_lv_nmos"):
    """{delvto, factuo, dw, dl} of one device from the kit's mismatch library: sigma of VT in V*um,
    of the mobility factor in 1*um (both over sqrt(W*L) in um^2), of W and L in m."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: the kit's mismatch library is missing")
    found = {}
    for name, value in re.findall(rf"^\s*\.param\s+{device}_(\w+)_mm\s*=\s*(\S+)", path.read_text(), re.M | re.I):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ParameterError(f"{path}: {device}_{name}_mm = {value!r} is not a number") from None
    missing = [k for k in MISMATCH_KEYS if k not in found]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)} mismatch parameter for {device}")
    return {k: found[k] for k in MISMATCH_KEYS}


def unit_size(netlist_text):
    """(W, L) in m of the unit devices, the MOS of subcircuit unit_array whose gate is VBN; they must all
    be one size."""
    body = re.search(r"^\.subckt\s+unit_array\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ParameterError("the netlist holds no unit_array subcircuit")
    text = re.sub(r"\n\+", " ", body.group(1))
    sizes = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith(("x", "m")) or words[5].lower() != "sg13_lv_nmos":
            continue
        if words[2].upper() != "VBN":
            continue
        values = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line.lower()))
        if "w" not in values or "l" not in values:
            raise ParameterError(f"a unit device gives no w or l: {line.strip()!r}")
        sizes.add((spice_number(values["w"]), spice_number(values["l"])))
    if not sizes:
        raise ParameterError("unit_array holds no sg13_lv_nmos with its gate on VBN")
    if len(sizes) > 1:
        raise ParameterError(f"the unit devices are not all one size: {sorted(sizes)}")
    return sizes.pop()


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise ParameterError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def unit_sigma(gm_over_i, width, length, mismatch):
    """Relative sigma of one unit's current at a fixed gate voltage. The kit draws VT, the mobility
    factor, W and L apart; the current follows the mobility and W/L, and VT through gm/I."""
    if not gm_over_i > 0 or not width > 0 or not length > 0:
        raise ParameterError(f"gm/I {gm_over_i}, W {width} and L {length} must be positive")
    root_area = math.sqrt(width * length * 1e12)
    vt = mismatch["delvto"] / root_area
    mobility = mismatch["factuo"] / root_area
    return math.sqrt((gm_over_i * vt) ** 2 + mobility ** 2 + (mismatch["dw"] / width) ** 2
                     + (mismatch["dl"] / length) ** 2)


# STATIC BLOCK SIMULATION
def gm_over_i(current, vbn):
    """gm/I of the units, 1/V, from the array's current at two gate voltages (VBN moved by the reference)."""
    i0, i1 = (float(x) for x in current)
    v0, v1 = (float(x) for x in vbn)
    if not (i0 > 0 and i1 > 0):
        raise ParameterError(f"the array's currents {i0}, {i1} must be positive")
    if abs(v1 - v0) < 1e-5:
        raise ParameterError(f"VBN moved by {1e3 * (v1 - v0):.3g} mV: too little to give gm/I")
    value = math.log(i1 / i0) / (v1 - v0)
    if not value > 0:
        raise ParameterError(f"gm/I is {value:.3g} /V: the current fell as VBN rose")
    return value


def output_conductance(current, vout):
    """Relative change of the cells' current per volt across them, from the full-scale current at two
    output voltages."""
    i0, i1 = (float(x) for x in current)
    v0, v1 = (float(x) for x in vout)
    if not (i0 > 0 and i1 > 0):
        raise ParameterError(f"the full-scale currents {i0}, {i1} must be positive")
    if abs(v1 - v0) < 1e-3:
        raise ParameterError("the two output voltages lie within 1 mV")
    value = (i1 - i0) / (0.5 * (i0 + i1) * (v1 - v0))
    if value < 0:
        raise ParameterError(f"the cells' current falls as their output voltage rises ({value:.3g} /V)")
    return value


def cell_currents(single, off, full, gout, rload):
    """The 19 cell currents at an output held at VDD, in D order, from each cell alone on IOUTP, all
    cells off, and all on. A cell alone pulls its output rload * I below VDD, which takes gout of its
    current a volt away; the sum of the cells must then give the full-scale current."""
    single = np.asarray(single, float)
    if single.shape != (CELLS,):
        raise ParameterError(f"{CELLS} single-cell readings were expected, got {single.shape}")
    cells = single - float(off)
    if np.any(cells <= 0):
        raise ParameterError(f"cell {int(np.argmin(cells))} reads no current above the all-off level")
    at_vdd = cells / (1 - gout * rload * single)
    expected = loaded(at_vdd.sum(), gout, rload) + float(off)
    if abs(expected - float(full)) > 0.002 * float(full):
        raise ParameterError(f"the cells add up to {expected * 1e3:.4f} mA, the full-scale reading is "
                             f"{float(full) * 1e3:.4f} mA: the cells do not superpose")
    return at_vdd


def loaded(current, gout, rload):
    """A side's current with its cells' output conductance under the load's drop (as the model has it)."""
    return current / (1 + gout * rload * current)


# STEP RESPONSE
def step_tables(t, i_rise, i_fall, t_edge, period, step, length):
    """(rise, fall): each side's current after the latching edge at t_edge, from 0 before the step to
    1 at the mean of its last clock period, sampled every step for length seconds."""
    t = np.asarray(t, float)
    if t.ndim != 1 or len(t) < 2 or np.any(np.diff(t) < 0):
        raise ParameterError("the step response needs a rising time scale")
    if t[0] > t_edge - period or t[-1] < t_edge + length + period:
        raise ParameterError(f"the record {t[0]:.3g} to {t[-1]:.3g} s does not hold a clock period before the "
                             f"edge and {length:.3g} s plus a period after it")
    when = t_edge + np.arange(int(round(length / step))) * step
    tables = []
    for current in (i_rise, i_fall):
        current = np.asarray(current, float)
        if current.shape != t.shape:
            raise ParameterError("a current and the time scale differ in length")
        before = period_mean(t, current, t_edge - period, t_edge)
        after = period_mean(t, current, t_edge + length, t_edge + length + period)
        if abs(after - before) < 1e-9:
            raise ParameterError("a side's current does not move with the step")
        tables.append((np.interp(when, t, current) - before) / (after - before))
    return tables[0], tables[1]


def period_mean(t, y, start, end):
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise ParameterError(f"fewer than two points from {start:.4g} to {end:.4g} s")
    t, y = t[inside], y[inside]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


# PARAMETER FILE
def write(path, cells, sigma, seed, gout, rload, ring, step, rise, fall, ring_stop=0):
    """The model's parameter file (its format is at the head of the model's reader). cells in A in D
    order; ring = (T0 in s, I0 in A, S); step in s."""
    cells = np.asarray(cells, float)
    if cells.shape != (CELLS,) or np.any(cells <= 0):
        raise ParameterError("19 positive cell currents are needed")
    t0, i0, s = ring
    lines = ["cells_ua " + " ".join(f"{c * 1e6:.6f}" for c in cells),
             f"sigma_unit {sigma:.6g}",
             f"seed {int(seed)}",
             f"gout_per_v {gout:.6g}",
             f"rload_ohm {rload:.6g}",
             f"ring {t0 * 1e9:.6f} {i0 * 1e6:.6f} {s:.6f}",
             f"ring_stop {int(ring_stop)}",
             f"step_ps {step * 1e12:.6g}",
             f"rise {len(rise)} " + " ".join(f"{v:.6f}" for v in rise),
             f"fall {len(fall)} " + " ".join(f"{v:.6f}" for v in fall)]
    Path(path).write_text("\n".join(lines) + "\n")

