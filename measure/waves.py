import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def read_wrdata(path):
    """{name: numpy array} from a wrdata file; the scale is under its own name and under 'scale'."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two points")
    names = lines[0]
    if any(_is_number(word) for word in names):
        raise WaveError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames)")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns, the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    waves = {name.lower(): data[:, column] for column, name in enumerate(names)}
    waves["scale"] = data[:, 0]
    return waves


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(t, y, level, direction="rise"):
    """Times at which y crosses level, linearly interpolated; direction is 'rise', 'fall' or 'both'."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise WaveError("crossings needs two equal one-dimensional arrays of two points or more")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction {direction!r} is not rise, fall or both")
    above = y > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    y0, y1 = y[change], y[change + 1]
    return t[change] + (level - y0) * (t[change + 1] - t[change]) / (y1 - y0)


def value_at(t, y, when):
    """y at the times `when`, linearly interpolated; a time outside the record fails."""
    t, when = np.asarray(t, float), np.atleast_1d(np.asarray(when, float))
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise WaveError(f"a time asked for lies outside the record {t[0]:g} to {t[-1]:g} s")
    return np.interp(when, t, y)


def figure(name, value):
    """One figure as signoff reads it: 'name = number'. A figure that is not a finite number fails."""
    value = float(value)
    if not math.isfinite(value):
        raise WaveError(f"figure {name} is {value}, not a finite number")
    print(f"{name} = {value:.6g}")
