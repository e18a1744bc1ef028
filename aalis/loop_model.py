from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial
from scipy import linalg, optimize, signal

FREF = 125e6
STEP = 1e-9


class ModelError(ValueError):
    pass


def _value(name, value, minimum=0.0, strict=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(value) or value < minimum or (strict and value == minimum):
        relation = ">" if strict else ">="
        raise ModelError(f"{name} must be finite and {relation} {minimum}, not {value}")
    return value


@dataclass(frozen=True)
class Filter:
    """Transimpedance from the pump current at vctrl to the voltage at vtune."""

    c1: float
    r: float
    c2: float = 0.0
    r3: float = 0.0
    c3: float = 0.0

    span = (1.0, 1e12)

    def __post_init__(self):
        _value("C1", self.c1, strict=True)
        for name in ("r", "c2", "r3", "c3"):
            _value(name.upper(), getattr(self, name))

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        third = 1 + s * self.r3 * self.c3
        admittance = s * self.c1 / (1 + s * self.r * self.c1) + s * self.c2 + s * self.c3 / third
        return 1 / (admittance * third)

    def polynomials(self, omega):
        """Numerator and denominator of Z in p = s / omega."""
        s = Polynomial([0.0, omega])
        zero = 1 + s * self.r * self.c1
        third = 1 + s * self.r3 * self.c3
        denominator = s * self.c1 * third + zero * (s * self.c2 * third + s * self.c3)
        return zero.trim(), denominator.trim()


class MeasuredImpedance:
    """Z from an AC run, interpolated in log frequency as log magnitude and unwrapped phase."""

    def __init__(self, frequency, impedance):
        frequency = np.asarray(frequency, dtype=float)
        impedance = np.asarray(impedance, dtype=complex)
        if frequency.ndim != 1 or impedance.shape != frequency.shape:
            raise ModelError(f"frequency and impedance differ in shape: {frequency.shape} against {impedance.shape}")
        if frequency.size < 2:
            raise ModelError("a measured impedance needs at least two frequencies")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
            raise ModelError("the measured impedance holds a value that is not finite")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ModelError("measured frequencies must be positive and increasing")
        if np.any(impedance == 0):
            raise ModelError("the measured impedance is zero at some frequency")
        self.span = (frequency[0], frequency[-1])
        self._log_frequency = np.log(frequency)
        self._log_magnitude = np.log(np.abs(impedance))
        self._phase = np.unwrap(np.angle(impedance))

    def impedance(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.span
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise ModelError(f"frequency outside the measured span {low:.3g} to {high:.3g} Hz")
        x = np.log(np.clip(frequency, low, high))
        magnitude = np.interp(x, self._log_frequency, self._log_magnitude)
        phase = np.interp(x, self._log_frequency, self._phase)
        return np.exp(magnitude + 1j * phase)


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    divide: int
    filter: object
    fref: float = FREF

    def __post_init__(self):
        _value("Icp", self.icp, strict=True)
        _value("Kvco", self.kvco, strict=True)
        if _value("N", self.divide, minimum=1) != int(self.divide):
            raise ModelError(f"N must be a whole number, not {self.divide}")
        _value("fref", self.fref, strict=True)
        if not hasattr(self.filter, "impedance"):
            raise ModelError(f"the filter {self.filter!r} has no impedance")

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        detector = self.icp / (2 * np.pi)  # A/rad
        oscillator = 2 * np.pi * self.kvco  # rad/s per V
        return detector * self.filter.impedance(frequency) * oscillator / (self.divide * s)


def _first_fall(magnitude, level, span, what):
    grid = np.geomspace(span[0], span[1], int(100 * np.log10(span[1] / span[0])) + 2)
    below = np.flatnonzero(magnitude(grid) < level)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"{what} does not fall through {level:.3g} between {span[0]:.3g} and {span[1]:.3g} Hz")
    index = below[0]
    return optimize.brentq(lambda f: float(np.log(magnitude(f) / level)), grid[index - 1], grid[index],
                           xtol=1e-9, rtol=1e-12)


def crossover(loop):
    """Open-loop unity-gain frequency in Hz, the loop's bandwidth."""
    return _first_fall(lambda f: np.abs(loop.open_loop(f)), 1.0, loop.filter.span, "the open-loop gain")


def phase_margin(loop):
    """Phase margin in degrees at the crossover, the angle of -G there."""
    return float(np.degrees(np.angle(-loop.open_loop(crossover(loop)))))


def closed_loop_3db(loop):
    """Lowest frequency at which |G / (1 + G)| falls below -3 dB."""
    def closed(f):
        gain = loop.open_loop(f)
        return np.abs(gain / (1 + gain))
    return _first_fall(closed, 1 / np.sqrt(2), loop.filter.span, "the closed-loop gain")


def _times(times):
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0:
        raise ModelError("times must be a non-empty list")
    if not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ModelError("times must be finite and at or after the step")
    return times


def _rational_response(loop, times, ramp):
    # time in units of 1/omega keeps the polynomial coefficients near unity
    omega = 2 * np.pi * 1e6
    numerator, denominator = loop.filter.polynomials(omega)
    s = Polynomial([0.0, omega])
    gain = loop.icp * loop.kvco / loop.divide

    # 1 / (1 + G) with G = gain * numerator / (s * denominator)
    a, b, c, d = signal.tf2ss((s * denominator).coef[::-1], (s * denominator + gain * numerator).coef[::-1])
    if np.max(np.linalg.eigvals(a).real) >= 0:
        raise ModelError("the closed loop is unstable")

    tau = omega * times
    growth = linalg.expm(a[None, :, :] * tau[:, None, None]) - np.eye(len(a))
    inverse = np.linalg.inv(a)
    if not ramp:
        return d[0, 0] + (c @ inverse @ growth @ b)[:, 0, 0]
    integral = inverse @ growth - tau[:, None, None] * np.eye(len(a))
    return (d[0, 0] * tau + (c @ inverse @ integral @ b)[:, 0, 0]) / omega


def _sampled_response(loop, times, ramp):
    low, high = loop.filter.span
    frequency = np.geomspace(low, high, int(400 * np.log10(high / low)) + 2)
    omega = 2 * np.pi * frequency
    transform = 1 / (1j * omega * (1 + loop.open_loop(frequency)))
    if ramp:
        transform = transform / (1j * omega)

    # e(t) = 2/pi * integral of Re E(jw) cos(wt) dw for a causal e, with Re E taken as
    # piecewise linear and held at its lowest sample down to dc
    omega = np.concatenate(([0.0], omega))
    real = np.concatenate(([transform[0].real], transform.real))
    width = np.diff(omega)
    middle = omega[:-1] + width / 2
    slope = np.diff(real) / width

    # integrated by parts; the end term at the top sample is left out because the tail
    # beyond it cancels it to first order
    response = np.empty(times.size)
    chunk = 256
    for start in range(0, times.size, chunk):
        t = times[start:start + chunk, None]
        t = np.where(t > 0, t, 1.0)
        parts = -2 * np.sum(slope * np.sin(middle * t) * np.sin(width * t / 2), axis=1) / t[:, 0] ** 2
        response[start:start + chunk] = 2 / np.pi * parts
    response[times == 0] = 0.0 if ramp else 1.0
    return response


def _error_response(loop, times, ramp):
    if hasattr(loop.filter, "polynomials"):
        return _rational_response(loop, times, ramp)
    if phase_margin(loop) <= 0:
        raise ModelError("the closed loop is unstable")
    return _sampled_response(loop, times, ramp)


def phase_error(loop, times, step=STEP):
    """Detector phase error in seconds of reference time (positive: fb late) after a step
    at t = 0 that leaves fb late by step."""
    step = _value("step", step, minimum=-np.inf)
    return step * _error_response(loop, _times(times), ramp=False)


def phase_step_response(loop, cycles, step=STEP):
    """Phase error at each reference edge for cycles after the step."""
    cycles = int(_value("cycles", cycles, minimum=1))
    times = np.arange(cycles + 1) / loop.fref
    return times, phase_error(loop, times, step)


def frequency_error(loop, times, offset):
    """Detector phase error (positive: fb late) after the oscillator steps by offset Hz at t = 0."""
    offset = _value("offset", offset, minimum=-np.inf)
    slope = -offset / (loop.divide * loop.fref)
    return slope * _error_response(loop, _times(times), ramp=True)


def model_error_pct(loop, times, errors, step=STEP):
    """Largest gap between model and run over the run's samples, in percent of the step."""
    times = _times(times)
    errors = np.atleast_1d(np.asarray(errors, dtype=float))
    if errors.shape != times.shape:
        raise ModelError(f"run times and errors differ in shape: {times.shape} against {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise ModelError("the run's errors hold a value that is not finite")
    step = _value("step", step, minimum=-np.inf)
    if step == 0:
        raise ModelError("the step must not be zero")
    model = phase_error(loop, times, step)
    return float(100 * np.max(np.abs(model - errors)) / abs(step))
