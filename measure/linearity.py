import numpy as np


class SweepError(ValueError):
    """A sweep that can't give INL and DNL: too short, not finite, or with no span."""


def _check(levels, codes):
    y = np.asarray(levels, float)
    if y.ndim != 1 or len(y) != codes:
        raise SweepError(f"a sweep of {codes} codes was expected, got {y.shape}")
    if not np.all(np.isfinite(y)):
        raise SweepError("the sweep holds a value that is not finite")
    if y[-1] == y[0]:
        raise SweepError("the first and last codes give the same output: no full scale")
    return y


def inl(levels, codes=256):
    """INL of each code in LSB, end-point line."""
    y = _check(levels, codes)
    lsb = (y[-1] - y[0]) / (codes - 1)
    return (y - y[0]) / lsb - np.arange(codes)


def dnl(levels, codes=256):
    """DNL of codes 1 .. codes-1 in LSB."""
    y = _check(levels, codes)
    lsb = (y[-1] - y[0]) / (codes - 1)
    return np.diff(y) / lsb - 1.0


def worst(values):
    """The largest magnitude."""
    return float(np.max(np.abs(values)))
