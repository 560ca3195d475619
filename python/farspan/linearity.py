"""INL and DNL of a DAC transfer curve, against an endpoint or a best-fit line."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SweepError(ValueError):
    """The sweep can't be judged: it is short, out of order, or not numbers."""


@dataclass
class Linearity:
    codes: np.ndarray
    inl: np.ndarray
    dnl: np.ndarray
    lsb: float
    offset: float

    def worst_inl(self, first=0):
        """The INL farthest from zero at codes from first on."""
        kept = self.codes >= first
        return signed_worst(self.codes[kept], self.inl[kept])

    def worst_dnl(self):
        # dnl[i] belongs to the transition from codes[i] - 1 to codes[i], and code 0 has none
        below = self.codes > 0
        return signed_worst(self.codes[below], self.dnl[below])


def signed_worst(codes, values):
    """(code, value) of the value farthest from zero, keeping its sign. The first wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SweepError("no values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return int(codes[index]), float(values[index])


def check_sweep(codes, levels, bits):
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.shape != levels.shape:
        raise SweepError("codes and levels must be two lists of the same length")
    if not np.all(np.isfinite(levels)):
        raise SweepError("the sweep holds a level that is not a finite number")
    if codes.size and not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.equal(np.mod(codes, 1), 0)):
            raise SweepError("codes must be whole numbers")
        codes = codes.astype(int)
    full = np.arange(2 ** bits)
    if codes.size != full.size or not np.array_equal(codes, full):
        missing = np.setdiff1d(full, codes)
        where = f", first missing code {missing[0]}" if missing.size else ""
        raise SweepError(f"a {bits}-bit sweep needs every code from 0 to {2 ** bits - 1} once, in order; got {codes.size} codes{where}")
    return codes, levels


def linearity(codes, levels, first=256, last=None, bits=12, fit="endpoint", shown=None):
    """INL and DNL in LSB against a line fitted over codes first..last, whose slope is the LSB.

    shown, a pair of codes, widens the codes that get an INL and a DNL (default first..last).
    Each DNL is the step from the code below, so the first code's step is counted too.
    """
    codes, levels = check_sweep(codes, levels, bits)
    last = 2 ** bits - 1 if last is None else last
    if not 0 <= first < last < 2 ** bits:
        raise SweepError(f"the code range {first} to {last} does not fit {bits} bits")
    low, high = (first, last) if shown is None else shown
    if not 0 <= low <= first and last <= high < 2 ** bits:
        raise SweepError(f"the codes shown, {low} to {high}, must hold the fitted codes {first} to {last}")
    span = codes[first:last + 1]
    part = levels[first:last + 1]
    if fit == "endpoint":
        lsb = (part[-1] - part[0]) / (last - first)
        offset = part[0] - lsb * first
    elif fit == "best":
        # scipy takes seconds to import, and the model bench runs the endpoint fit 200 times
        from scipy import stats

        line = stats.linregress(span, part)
        lsb, offset = line.slope, line.intercept
    else:
        raise ValueError(f"fit is 'endpoint' or 'best', not {fit!r}")
    if lsb == 0 or not math.isfinite(lsb):
        raise SweepError("the sweep is flat over the code range, so it has no LSB")
    shown_codes = codes[low:high + 1]
    shown_levels = levels[low:high + 1]
    inl = (shown_levels - (offset + lsb * shown_codes)) / lsb
    below = levels[low - 1] if low > 0 else shown_levels[0] - lsb
    dnl = np.diff(shown_levels, prepend=below) / lsb - 1
    return Linearity(shown_codes, inl, dnl, float(lsb), float(offset))


def read_sweep(path):
    """Two columns, code and level, one line a code; '#' starts a comment."""
    codes, levels = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 2:
            raise SweepError(f"{path}:{number}: expected 'code level', got {line.strip()!r}")
        try:
            code, level = int(words[0]), float(words[1])
        except ValueError:
            raise SweepError(f"{path}:{number}: expected 'code level', got {line.strip()!r}") from None
        codes.append(code)
        levels.append(level)
    return np.array(codes), np.array(levels)


def main():
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", type=Path)
    parser.add_argument("--first", type=int, default=256)
    parser.add_argument("--last", type=int, default=4095)
    parser.add_argument("--fit", choices=("endpoint", "best"), default="endpoint")
    args = parser.parse_args()
    result = linearity(*read_sweep(args.sweep), first=args.first, last=args.last, fit=args.fit)
    code, value = result.worst_inl()
    print(f"inl_lsb = {value:.4f}  # at code {code}")
    code, value = result.worst_dnl()
    print(f"dnl_lsb = {value:.4f}  # at code {code}")


if __name__ == "__main__":
    main()
