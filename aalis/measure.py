import numpy as np


class MeasurementError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, (str, bytes)):
        raise MeasurementError(f"{what} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{what} is not finite")
    return value


def _waveform(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as problem:
        raise MeasurementError(f"the waveform is not numbers: {problem}") from None
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def _enough(edges, count, what):
    if edges.size < count:
        raise MeasurementError(f"{what}: {edges.size} edges, {count} needed")
    return edges


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising edges at or after start and at or before stop."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    edges = _enough(edges, 3, "frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, start=None):
    """Mean share of each whole period spent above level, in percent."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    rises = _enough(rises, 2, "duty cycle")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError(f"period at {first:.4g} s holds {inside.size} falling edges")
        shares.append((inside[0] - first) / (second - first))
    return 100.0 * float(np.mean(shares))


def phase_errors(t, ref, fb, level, start=None):
    """Time of each fb rising edge less the nearest ref rising edge (positive: fb late)."""
    ref_edges = _enough(crossings(t, ref, level, "rise"), 1, "reference")
    fb_edges = crossings(t, fb, level, "rise")
    if start is not None:
        fb_edges = fb_edges[fb_edges >= start]
    fb_edges = _enough(fb_edges, 1, "feedback")
    nearest = np.abs(fb_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    return fb_edges, fb_edges - ref_edges[nearest]


def worst(values):
    """The value of largest magnitude, with its sign."""
    try:
        values = np.ravel(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise MeasurementError("the values are not numbers") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to judge")
    return float(values[np.abs(values).argmax()])


def tone_amplitude(t, v, frequency_hz, cycles):
    """Peak amplitude of the component at frequency_hz over the last whole cycles."""
    t, v = _waveform(t, v)
    frequency_hz = _number(frequency_hz, "frequency")
    if frequency_hz <= 0:
        raise MeasurementError("the frequency must be positive")
    if _number(cycles, "cycle count") < 1 or cycles != int(cycles):
        raise MeasurementError(f"the cycle count must be a whole number from 1, not {cycles!r}")
    cycles = int(cycles)
    span = cycles / frequency_hz
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasurementError(f"the waveform is shorter than {cycles} cycles")
    points = 64 * cycles
    grid = t[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, t, v)
    phasor = np.exp(-2j * np.pi * frequency_hz * grid)
    return float(2 * abs(np.mean(samples * phasor)))


def spur_dbc(ripple_v, kvco_hz_per_v, fref_hz):
    """Sideband of narrow-band FM from a control ripple of peak ripple_v at fref."""
    values = [_number(value, name) for value, name in
              ((ripple_v, "ripple"), (kvco_hz_per_v, "gain"), (fref_hz, "reference"))]
    if min(values) <= 0:
        raise MeasurementError("ripple, gain and reference must be positive")
    ripple_v, kvco_hz_per_v, fref_hz = values
    return float(20 * np.log10(kvco_hz_per_v * ripple_v / (2 * fref_hz)))


def count_cycles(t, v, level, start, stop):
    """Rising edges of v in [start, stop)."""
    if not _number(stop, "stop") > _number(start, "start"):
        raise MeasurementError("the counting window is empty")
    edges = crossings(t, v, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))
