import itertools
import math
from collections import namedtuple

import numpy as np

from aalis import oscillator
from aalis.measure import MeasurementError

FREF = 125e6
CODES = oscillator.CODES
START_CODE = CODES // 2
# every count, the binary steps' too: a 128-cycle window with a count one low reads a band up to
# 62.5 MHz fast as not above the window, and the fifth count then keeps a band short of the target
WINDOW_CYCLES = 256
COUNT_TOLERANCE = 3
RETRIES = 2

Search = namedtuple("Search", "code count steps cal_fail")
Retry = namedtuple("Retry", "code retries cal_fail")
Acquisition = namedtuple("Acquisition", "code retries cal_fail")


class BandError(ValueError):
    pass


class Bands:
    """Oscillator frequency in Hz of each band code over tuning voltage, interpolated linearly."""

    def __init__(self, vtune, frequency):
        vtune = np.asarray(vtune, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if vtune.ndim != 1 or vtune.size < 2:
            raise BandError("a band table needs at least two tuning voltages")
        if frequency.shape != (CODES, vtune.size):
            raise BandError(f"a band table needs {CODES} bands at {vtune.size} voltages, not {frequency.shape}")
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
            raise BandError("the band table holds a value that is not finite")
        if np.any(np.diff(vtune) <= 0):
            raise BandError("tuning voltages must increase")
        if np.any(frequency <= 0):
            raise BandError("band frequencies must be positive")
        self.vtune = vtune
        self.frequency = frequency

    @classmethod
    def read(cls, path):
        """A tuning table file as the oscillator bench writes it, at any number of tuning voltages."""
        try:
            vtune, frequency, _note = oscillator.read_table(path)
        except MeasurementError as error:
            raise BandError(str(error)) from None
        return cls(vtune, frequency)

    def at(self, code, vtune):
        if code not in range(CODES):
            raise BandError(f"band code {code} is outside 0 to {CODES - 1}")
        if not self.vtune[0] <= vtune <= self.vtune[-1]:
            raise BandError(f"{vtune} V is outside the table's {self.vtune[0]} to {self.vtune[-1]} V")
        return float(np.interp(vtune, self.vtune, self.frequency[code]))


def target(divide, fref=FREF):
    return divide * fref


def _count_errors(count_error):
    errors = [count_error] if np.ndim(count_error) == 0 else list(count_error)
    if not errors or any(error not in (-1, 0, 1) for error in errors):
        raise BandError(f"a count error is -1, 0 or +1, not {count_error!r}")
    return itertools.repeat(errors[0]) if np.ndim(count_error) == 0 else iter(errors)


def search(bands, vdd, target, count_error=0):
    """Band search as the controller runs it, with the oscillator parked at vdd / 2.

    count_error is one error for every count or a list of them, one a count in order.
    """
    if not target > 0:
        raise BandError(f"the target must be positive, not {target}")
    errors = _count_errors(count_error)
    steps = []

    def count(code):
        try:
            error = next(errors)
        except StopIteration:
            raise BandError(f"count {len(steps) + 1} has no count error given") from None
        value = math.floor(WINDOW_CYCLES * bands.at(code, vdd / 2) / target) + error
        steps.append((code, value))
        return value

    for _ in range(2):
        code, kept = _search_once(count)
        # an end band can read more than the tolerance off and still reach the target, and the
        # acquisition retry catches one that cannot, so the count is judged inside the bank only
        if code in (0, CODES - 1) or abs(kept - WINDOW_CYCLES) <= COUNT_TOLERANCE:
            return Search(code, kept, tuple(steps), False)
    return Search(code, kept, tuple(steps), True)


def _search_once(count):
    code = 0
    counts = {}
    bit = START_CODE
    while bit:
        trial = code | bit
        counts[trial] = count(trial)
        if counts[trial] > WINDOW_CYCLES:
            code = trial
        bit >>= 1

    # the binary search never counts code 0 and has already counted the slowest code
    if code == CODES - 1:
        return code, counts[code]
    if code == 0:
        counts[0] = count(0)
    else:
        counts[code + 1] = count(code + 1)

    # a tie keeps the slower code, because a floored count reads up to one low
    if abs(counts[code + 1] - WINDOW_CYCLES) <= abs(counts[code] - WINDOW_CYCLES):
        code += 1
    return code, counts[code]


def reach(bands, code, target, window):
    """Reach in Hz left to the window's nearer edge, negative when the target is out of reach."""
    low, high = window
    return min(bands.at(code, high) - target, target - bands.at(code, low))


def band_margin(bands, vdd, window, divides=(31, 32), count_errors=(-1, 0, 1), fref=FREF):
    """Least reach in MHz of the kept band over N and count error."""
    low, high = window
    if not 0 <= low < vdd / 2 < high <= vdd:
        raise BandError(f"the window {low} to {high} V must hold vdd / 2 of {vdd} V")
    if not divides or not count_errors:
        raise BandError("band_margin needs at least one N and one count error")

    margins = []
    for divide, error in itertools.product(divides, count_errors):
        goal = target(divide, fref)
        result = search(bands, vdd, goal, error)
        if result.cal_fail:
            # hold stays on after cal_fail, so the oscillator sits at its park frequency
            margins.append(-abs(bands.at(result.code, vdd / 2) - goal))
        else:
            margins.append(reach(bands, result.code, goal, window))
    return min(margins) / 1e6


def retry_band(code, tune_low, tune_high, retries):
    """Band for the next acquisition once vtune has left the window."""
    if code not in range(CODES):
        raise BandError(f"band code {code} is outside 0 to {CODES - 1}")
    if bool(tune_low) == bool(tune_high):
        raise BandError("exactly one of tune_low and tune_high must be asserted for a retry")
    if retries not in range(RETRIES + 1):
        raise BandError(f"{retries} retries is outside 0 to {RETRIES}")

    # the monitor alone sets the direction, because the kept band can lie on either side of the target
    step = 1 if tune_low else -1
    if retries == RETRIES or code + step not in range(CODES):
        return Retry(code, retries, True)
    return Retry(code + step, retries + 1, False)


def acquire(bands, code, target, window):
    """Band that the loop settles in after the retries, with vtune driven to a rail out of reach."""
    low, high = window
    retries = 0
    while True:
        tune_low = target < bands.at(code, low)
        tune_high = target > bands.at(code, high)
        if not (tune_low or tune_high):
            return Acquisition(code, retries, False)
        code, retries, cal_fail = retry_band(code, tune_low, tune_high, retries)
        if cal_fail:
            return Acquisition(code, retries, True)
