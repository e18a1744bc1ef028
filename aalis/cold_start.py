import math
from collections import namedtuple

import numpy as np

from aalis import band_search, loop_model

FREF = band_search.FREF
SETTLE_CYCLES = 32
COUNT_CYCLES = band_search.WINDOW_CYCLES
STEP_CYCLES = SETTLE_CYCLES + COUNT_CYCLES
PARK_CYCLES = 32
REPARK_CYCLES = 512
LOCK_CYCLES = 256
RETRY_CYCLES = 512
TIMEOUT_CYCLES = 2048
RETRIES = band_search.RETRIES
PHASE_LIMIT = 40e-12
WINDOW_MARGIN = 0.25

# controller latencies in reference edges, as rtl/ has them
ENABLE_EDGES = 2          # reset synchroniser, then bias_enable
SEARCH_ENTRY_EDGES = 3    # bias_ok sampled, synchronised, START, then SEARCH
RELEASE_EDGES = 2         # search done or park over, then the hold flip-flop
DETECT_LATENCY = 3        # hold flip-flop, falling-edge sample and difference, or the monitor's synchroniser
LOCKED_EDGES = 2          # qualified, then LOCKED, then the locked flip-flop

# cycles simulated after each hold release, enough for a slow loop to settle
HORIZON_CYCLES = 16384

Attempt = namedtuple("Attempt", "code release declared settled outcome")
ColdStart = namedtuple("ColdStart", "search attempts declared_edges settled_edges total")


class CalFail(loop_model.ModelError):
    pass


def _vtune_for(bands, code, frequency, vdd):
    """Tuning voltage at which a band runs at frequency, with the end segments carried on."""
    grid = bands.vtune
    curve = bands.frequency[code]
    if np.any(np.diff(curve) <= 0):
        raise loop_model.ModelError(f"band {code} does not rise with vtune")
    low = (curve[1] - curve[0]) / (grid[1] - grid[0])
    high = (curve[-1] - curve[-2]) / (grid[-1] - grid[-2])
    frequency = np.asarray(frequency, dtype=float)
    inside = np.interp(frequency, curve, grid)
    below = grid[0] + (frequency - curve[0]) / low
    above = grid[-1] + (frequency - curve[-1]) / high
    return np.where(frequency < curve[0], below, np.where(frequency > curve[-1], above, inside))


def acquisition(bands, loop_for, vdd, divide, code, phase):
    """One acquisition from park at vdd / 2 in band code, phase seconds from the ref edge
    (positive: fb late) at hold release.

    Returns the detector cycle of the declaration or retry, the outcome ('locked', 'low' or
    'high' for a retry with that monitor output, 'timeout'), and the cycle after which the
    phase error stayed within PHASE_LIMIT for LOCK_CYCLES."""
    target = band_search.target(divide)
    park = bands.at(code, vdd / 2)
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    lock_vtune = float(_vtune_for(bands, code, target, vdd))
    loop = loop_for(code, min(max(lock_vtune, low), high))

    def phase_error(first, last):
        times = np.arange(first, last + 1) / FREF
        error = loop_model.frequency_error(loop, times, park - target)
        if phase:
            error = error + loop_model.phase_error(loop, times, phase)
        return error

    error = phase_error(0, TIMEOUT_CYCLES + 1)

    # mean frequency and vtune over each cycle from the change in phase error
    frequency = target - divide * FREF * np.diff(error) * FREF
    vtune = _vtune_for(bands, code, frequency, vdd)
    tune_low = vtune < low
    tune_high = vtune > high

    # fb minus ref cycles seen at the falling edge of ref, from hold release
    slips = -np.floor(error * FREF + 0.5)
    slips = slips - slips[0]

    # the lock detector, seeing each cycle DETECT_LATENCY cycles late
    drift = 0
    stable = 0
    outside = 0
    for cycle in range(TIMEOUT_CYCLES):
        seen = cycle - DETECT_LATENCY
        step = slips[seen] - slips[seen - 1] if seen >= 1 else 0
        low_seen = bool(tune_low[seen]) if seen >= 0 else False
        high_seen = bool(tune_high[seen]) if seen >= 0 else False
        in_window = not (low_seen or high_seen)

        following = drift + step
        steady = abs(following) <= 1
        drift = following if steady else 0
        if steady and in_window and stable >= LOCK_CYCLES - 1:
            return cycle, "locked", _settled(error, phase_error)
        stable = stable + 1 if steady and in_window else 0

        outside = 0 if in_window else outside + 1
        if outside >= RETRY_CYCLES or cycle == TIMEOUT_CYCLES - 1:
            return cycle, "low" if low_seen else "high" if high_seen else "timeout", None


def _settled(error, phase_error):
    """Cycles from hold release until the phase error has stayed within PHASE_LIMIT for
    LOCK_CYCLES, or None within HORIZON_CYCLES."""
    run = 0
    start = 0
    while True:
        for index, good in enumerate(np.abs(error) <= PHASE_LIMIT):
            run = run + 1 if good else 0
            if run == LOCK_CYCLES:
                return start + index + 1
        start += error.size
        if start > HORIZON_CYCLES:
            return None
        error = phase_error(start, start + 4095)


def _cold_start(bands, loop_for, vdd, divide, bias_time, count_error, phase):
    if not (np.isfinite(bias_time) and bias_time >= 0):
        raise loop_model.ModelError(f"the bias start-up time must be finite and positive, not {bias_time}")
    target = band_search.target(divide)

    # every count reads the bands as measured: the model adds no drift of the varactor taps,
    # although at the top level one enable starts the bias cell and opens the taps' filter
    # (about 2 us), so the taps are still charging during the first counts, which read fast
    search = band_search.search(bands, vdd, target, count_error)
    if search.cal_fail:
        raise CalFail(f"the band search ends in cal_fail on code {search.code} with a count of {search.count}")

    # edges from reset release: bias_ok is first seen on the edge after it rises
    sampled = math.floor(ENABLE_EDGES + bias_time * FREF) + 1
    done = sampled + SEARCH_ENTRY_EDGES + STEP_CYCLES * len(search.steps)
    release = done + PARK_CYCLES + RELEASE_EDGES

    code = search.code
    retries = 0
    attempts = []
    while True:
        cycle, outcome, settled = acquisition(bands, loop_for, vdd, divide, code, phase)
        attempts.append(Attempt(code, release, cycle, settled, outcome))
        if outcome == "locked":
            if settled is None:
                raise loop_model.ModelError(f"the phase error in band {code} does not stay within "
                                            f"{PHASE_LIMIT * 1e12:.0f} ps within {HORIZON_CYCLES} cycles")
            declared = release + cycle + LOCKED_EDGES
            return ColdStart(search, tuple(attempts), declared, release + settled, 0.0)

        step = {"low": 1, "high": -1, "timeout": 0}[outcome]
        if retries == RETRIES or code + step not in range(band_search.CODES):
            raise CalFail(f"acquisition in band {code} ends in cal_fail after {retries} retries "
                          f"(vtune {'below' if step > 0 else 'above' if step < 0 else 'inside'} the window)")
        code += step
        retries += 1
        release = release + cycle + REPARK_CYCLES + RELEASE_EDGES


def cold_start(bands, loop_for, vdd, divide, bias_time, count_error=0, phase=None):
    """Cold start as the controller runs it. The phase at hold release is not known, so
    unless phase is given the later of half a reference cycle either way is taken."""
    phases = (-0.5 / FREF, 0.5 / FREF) if phase is None else (phase,)
    starts = [_cold_start(bands, loop_for, vdd, divide, bias_time, count_error, value) for value in phases]
    worst = max(starts, key=lambda start: max(start.declared_edges, start.settled_edges))
    return worst._replace(total=max(worst.declared_edges, worst.settled_edges) / FREF)


def lock_time(bands, loop_for, vdd, divide, bias_time, count_error=0, phase=None):
    """Lock from cold start in seconds: bias start-up, band search, retries and the later of
    the controller's lock declaration and the phase error staying within 40 ps."""
    return cold_start(bands, loop_for, vdd, divide, bias_time, count_error, phase).total
