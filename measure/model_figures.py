import numpy as np

from measure import linearity

CODES = 256
TONE = 4096
TONE_BIN = 409
HALF = 14


class DrawError(ValueError):
    """Testbench output that is missing, garbled or out of order."""


# TONE
def tone_codes(points=TONE, cycles=TONE_BIN):
    """A full-scale coherent sine of `cycles` periods in `points` codes, rounded to the nearest code."""
    if np.gcd(points, cycles) != 1:
        raise DrawError(f"{cycles} cycles in {points} points repeat within the record")
    n = np.arange(points)
    return np.floor(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / points) + 0.5).astype(int)


def sfdr_dbc(samples, tone_bin=TONE_BIN):
    """Carrier over the largest other spur below Nyquist, in dB, of a coherent record (no window)."""
    y = np.asarray(samples, float)
    if y.ndim != 1 or len(y) < 8 or not np.all(np.isfinite(y)):
        raise DrawError("a tone record must be finite and of 8 samples or more")
    if not 0 < tone_bin < len(y) // 2:
        raise DrawError(f"bin {tone_bin} is not inside the first Nyquist zone of {len(y)} points")
    power = np.abs(np.fft.rfft(y - y.mean())) ** 2
    carrier = power[tone_bin]
    spurs = np.delete(power[1:len(y) // 2 + 1], tone_bin - 1)
    if not carrier > 0 or carrier < spurs.max():
        raise DrawError(f"bin {tone_bin} is not the largest of the record: no tone there")
    return 10 * np.log10(carrier / spurs.max())


# TESTBENCH OUTPUT
def parse(text, draws, tones):
    """[{before, after, counts, cal, cycles, tone}] of each draw, from the lines of model/bp_model_tb.sv,
    checked for order and length; every line must be read."""
    result = [dict() for _ in range(draws)]
    finished = False
    lengths = {"before": CODES, "after": CODES, "counts": HALF + 1, "tone": TONE}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if line.startswith("ERROR"):
            raise DrawError(f"the testbench reports: {line}")
        if "$finish called" in line:
            continue
        if words[:2] == ["draws", "="]:
            if len(words) != 3 or words[2] != str(draws):
                raise DrawError(f"line {number}: {line!r}, {draws} draws were asked for")
            finished = True
            continue
        tag = words[0]
        if tag not in (*lengths, "cal") or len(words) < 3:
            raise DrawError(f"line {number}: unparsed {line[:80]!r}")
        try:
            k = int(words[1])
        except ValueError:
            raise DrawError(f"line {number}: draw {words[1]!r} is not a number") from None
        if not 0 <= k < draws or tag in result[k]:
            raise DrawError(f"line {number}: {tag} of draw {k} out of range or repeated")
        if tag == "cal":
            if len(words) != 4 or words[2] not in ("done", "error", "timeout") or not words[3].isdigit():
                raise DrawError(f"line {number}: unparsed {line!r}")
            result[k]["cal"], result[k]["cycles"] = words[2], int(words[3])
            continue
        if len(words) != 2 + lengths[tag]:
            raise DrawError(f"line {number}: {tag} of draw {k} has {len(words) - 2} values, {lengths[tag]} expected")
        try:
            values = np.array([float(w) for w in words[2:]])
        except ValueError:
            raise DrawError(f"line {number}: {tag} of draw {k} holds a word that is not a number") from None
        result[k][tag] = values.astype(int) if tag == "counts" else values
    if not finished:
        raise DrawError("the testbench stopped before it printed all its draws")
    for k, found in enumerate(result):
        needed = ["before", "after", "counts", "cal"] + (["tone"] if k < tones else [])
        missing = [tag for tag in needed if tag not in found]
        if missing or (k >= tones and "tone" in found):
            raise DrawError(f"draw {k}: {', '.join(missing) or 'a tone'} {'missing' if missing else 'not asked for'}")
    return result


# FIGURES
def inl_ratio(before, after):
    """(median INL after / median INL before, median before, median after), each INL the largest
    end-point INL of one draw's sweep."""
    before = [linearity.worst(linearity.inl(sweep)) for sweep in before]
    after = [linearity.worst(linearity.inl(sweep)) for sweep in after]
    if len(before) != len(after) or not before:
        raise DrawError("the sweeps before and after calibration must be as many, and some")
    low, high = float(np.median(before)), float(np.median(after))
    if not low > 0:
        raise DrawError("the median INL before calibration is zero")
    return high / low, low, high


def worst_sfdr(records):
    """(worst SFDR, median SFDR) in dBc over the tone records."""
    values = [sfdr_dbc(r) for r in records]
    if not values:
        raise DrawError("no tone record")
    return float(min(values)), float(np.median(values))
