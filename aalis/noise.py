import argparse
import csv
import os
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import BSpline

from aalis import band_search, loop_model, oscillator, pump
from aalis.characterise import DIVIDES, RESET_CODE
from aalis.measure import MeasurementError, crossings
from aalis.spice import SimulationError, netlist_lines

FREF = 125e6
BAND = (1e4, 62.5e6)
OUTPUT_DIVIDE = 4
SOURCES = ("vco", "pump", "filter", "divider", "output")
CAVEAT = ("random jitter is an estimate from simulated sensitivities (impulse sensitivity, loop transfers, "
          "edge slews) and device noise (.noise at frozen bias points); ngspice has no periodic noise analysis")
REFERENCE = "the reference source is excluded"

# noise analyses
NOISE_START = 1e3
NOISE_STOP = 1e11
NOISE_POINTS = 10
PLOT_POINTS = 200

# impulse sensitivity run
KICKS = 20
CHECKS = 6
KICK_CHARGE = 10e-15
KICK_WIDTH = 6e-12
# ten cycles between kicks leave seven settled cycles to read each shift; with six, the kicks of the
# two charges differed by 6.6% at tt (N = 31, band 10) from the spread of single shifts alone
KICK_SPACING = 10
KICK_GUARD = 3
KICK_START = 4e-9
KICK_STEP = 4e-12
HARMONICS = 6
KNOT = 5e-9
LINEARITY = 0.05
PHASES = 24

# lock points in one band within 50 mV share their oscillator runs; the tank amplitude moves by under
# 0.5% over 50 mV in the tuning runs at tt, while N = 31 and 32 lie 125 MHz apart, so they share only
# where one band's gain exceeds 2.5 GHz/V
SHARE_DISTANCE = 0.05

# the first attempt seeds every node from the oscillator bench's own operating point, as the tuning
# runs do; unseeded, the run of N = 31 at tt stopped at its operating point (timestep too small)
ATTEMPTS = ((1e-4, 1e-13, True), (1e-4, 1e-13, False), (2e-4, 5e-14, True))

# devices whose noise reaches the tank as a change of tail current, so that the pair steers it
# to one side or the other with the sign of the tank voltage
TAIL_PATH = ("xbias.", "xvco.xqref", "xvco.xrref", "xvco.xrf", "xvco.xqt", "xvco.xret", "xvco.xrtail",
             "xvco.xmoff", "xvco.xmen", "xvco.xren", "xqout", "xrout", "xqpump", "xrpump", "xqquarter",
             "xrquarter", "xqhalf", "xrhalf", "xqprescaler", "xrprescaler")
VARACTOR_GATES = ("gate0_p", "gate0_n", "gate1_p", "gate1_n", "gate2_p", "gate2_n", "gate3_p", "gate3_n",
                  "gate2x_p", "gate2x_n")

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NoiseError(MeasurementError):
    pass


# integration and loop weighting

def _grid(frequency, density, what):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape or frequency.size < 2:
        raise NoiseError(f"{what}: frequency and density differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{what} holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{what}: frequencies must be positive and rise")
    if np.any(density < 0):
        raise NoiseError(f"{what}: a noise density is negative")
    return frequency, density


def density_at(target, frequency, density):
    """A density between its points, as a power law where both neighbours are positive."""
    target = np.asarray(target, dtype=float)
    index = np.clip(np.searchsorted(frequency, target), 1, frequency.size - 1)
    f1, f2, d1, d2 = frequency[index - 1], frequency[index], density[index - 1], density[index]
    share = np.log(target / f1) / np.log(f2 / f1)
    positive = (d1 > 0) & (d2 > 0)
    power = np.exp(np.log(np.where(positive, d1, 1.0)) * (1 - share) + np.log(np.where(positive, d2, 1.0)) * share)
    return np.where(positive, power, d1 + (d2 - d1) * (target - f1) / (f2 - f1))


def integrate(frequency, density, band=BAND):
    """Integral of a one-sided density over band, each segment a power law (exact for white and
    1/f^n noise), or a straight line where it touches zero."""
    frequency, density = _grid(frequency, density, "the density")
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"the band {low} to {high} Hz is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not the band {low:.3g} to {high:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    d = np.concatenate([density_at([low], frequency, density), density[inside], density_at([high], frequency, density)])
    f1, f2, d1, d2 = f[:-1], f[1:], d[:-1], d[1:]
    positive = (d1 > 0) & (d2 > 0)
    exponent = np.log(np.where(positive, d2 / np.where(positive, d1, 1.0), 1.0)) / np.log(f2 / f1) + 1
    flat = np.abs(exponent) < 1e-9
    power = np.where(flat, f1 * d1 * np.log(f2 / f1), (f2 * d2 - f1 * d1) / np.where(flat, 1.0, exponent))
    return float(np.sum(np.where(positive, power, (f2 - f1) * (d1 + d2) / 2)))


def offsets(points_per_decade=PLOT_POINTS, band=BAND):
    low, high = band
    count = int(np.ceil(points_per_decade * np.log10(high / low))) + 1
    return np.geomspace(low, high, count)


def transfers(loop, frequency):
    """Closed-loop low pass G / (1 + G) and high pass 1 / (1 + G) of a loop_model.Loop."""
    gain = loop.open_loop(frequency)
    return gain / (1 + gain), 1 / (1 + gain)


def vco_timing(frequency, phase_noise, loop):
    """Output timing density (s^2/Hz) of oscillator phase noise L(f) (1/Hz) in the closed loop."""
    frequency, phase_noise = _grid(frequency, phase_noise, "the oscillator phase noise")
    carrier = loop.divide * loop.fref
    _, high_pass = transfers(loop, frequency)
    return 2 * phase_noise * np.abs(high_pass) ** 2 / (2 * np.pi * carrier) ** 2


def pump_timing(frequency, current_density, loop):
    """Output timing density of a pump noise current density (A^2/Hz) through the closed loop."""
    frequency, current_density = _grid(frequency, current_density, "the pump noise current")
    low_pass, _ = transfers(loop, frequency)
    return current_density * np.abs(low_pass) ** 2 / (loop.icp * loop.fref) ** 2


def tune_timing(frequency, voltage_density, loop):
    """Output timing density of a noise voltage density (V^2/Hz) at vtune with the pump open."""
    frequency, voltage_density = _grid(frequency, voltage_density, "the vtune noise voltage")
    carrier = loop.divide * loop.fref
    _, high_pass = transfers(loop, frequency)
    phase = (loop.kvco / frequency) ** 2 * voltage_density * np.abs(high_pass) ** 2
    return phase / (2 * np.pi * carrier) ** 2


def reference_timing(frequency, edge_density, loop):
    """Output timing density of timing noise (s^2/Hz) on the detector's inputs."""
    frequency, edge_density = _grid(frequency, edge_density, "the detector input timing noise")
    low_pass, _ = transfers(loop, frequency)
    return edge_density * np.abs(low_pass) ** 2


def sampled_timing(frequency, noise_frequency, noise_density, slew, rate):
    """Timing density (s^2/Hz) of edges at rate per second that sample a node noise at slew (V/s).

    Noise below rate / 2 is seen as it is; the rest folds down evenly, so the whole integral of the
    node noise over slew squared lands between 0 and rate / 2."""
    noise_frequency, noise_density = _grid(noise_frequency, noise_density ** 2, "the node noise")
    slew = float(slew)
    if not np.isfinite(slew) or slew <= 0:
        raise NoiseError(f"the slew must be positive, not {slew}")
    if not rate > 0:
        raise NoiseError(f"the edge rate must be positive, not {rate}")
    nyquist = rate / 2
    if noise_frequency[0] > BAND[0] or noise_frequency[-1] < 10 * rate:
        raise NoiseError(f"the node noise covers {noise_frequency[0]:.3g} to {noise_frequency[-1]:.3g} Hz, "
                         f"short of {BAND[0]:.3g} Hz or of ten times the edge rate")
    folded = integrate(noise_frequency, noise_density, (nyquist, noise_frequency[-1]))
    frequency = np.asarray(frequency, dtype=float)
    below = np.exp(np.interp(np.log(frequency), np.log(noise_frequency), np.log(np.maximum(noise_density, 1e-300))))
    density = (below + 2 * folded / rate) / slew ** 2
    return np.where(frequency <= nyquist, density, 0.0)


def jitter(frequency, timing_density, band=BAND):
    """rms timing jitter (s) from a one-sided timing density over the band."""
    return float(np.sqrt(integrate(frequency, timing_density, band)))


def phase_noise_dbc(timing_density, carrier):
    """L(f) in dBc/Hz at the carrier of a one-sided timing density."""
    timing_density = np.asarray(timing_density, dtype=float)
    return 10 * np.log10(np.maximum(timing_density * (2 * np.pi * carrier) ** 2 / 2, 1e-300))


# impulse sensitivity

def kick_schedule(period, kicks=KICKS, checks=CHECKS, start=KICK_START, spacing=KICK_SPACING, charge=KICK_CHARGE):
    """Kick times and charges: one sweep of the cycle at charge, then a coarser sweep at twice it."""
    times = [start + index * (spacing + 1 / kicks) * period for index in range(kicks)]
    charges = [charge] * kicks
    second = times[-1] + spacing * period
    times += [second + index * (spacing + 1 / checks) * period for index in range(checks)]
    charges += [2 * charge] * checks
    return np.array(times), np.array(charges)


def kick_source(times, charges, width=KICK_WIDTH):
    """A current source from tank_n into tank_p giving a triangle of the given charge at each time."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    return f"ikick tank_n tank_p pwl({' '.join(points)})"


def _zero_crossings(t, v):
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    times = np.concatenate([rise, fall])
    order = np.argsort(times)
    return times[order], np.concatenate([np.ones(rise.size), np.zeros(fall.size)])[order]


def kick_shifts(t, v, kicks, period, guard=KICK_GUARD, knot=KNOT, lead=2e-9):
    """Time shift (s) of the zero crossings of v caused by each kick, and the fit's rms residual.

    Every crossing from lead before the first kick is fitted at once: a smooth spline in crossing
    count for the slow drift of a run that is still settling, an offset between rising and falling
    crossings, and a step at each kick. Crossings within guard cycles after a kick are left out
    while the tank amplitude recovers."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be a rising list")
    times, rising = _zero_crossings(t, v)
    keep = times >= kicks[0] - lead
    times, rising = times[keep], rising[keep]
    if times.size < 4 or times[-1] < kicks[-1] + (guard + 1) * period:
        raise NoiseError("the run ends before the last kick has settled")
    half = np.diff(times)
    if np.any(half < 0.25 * period) or np.any(half > 0.75 * period):
        raise NoiseError("a zero crossing is missing or doubled: the kicks are too large or the tank stopped")
    steps = (times[:, None] > kicks[None, :]).astype(float)
    since = times[:, None] - kicks[None, :]
    settling = np.any((since > 0) & (since < guard * period), axis=1)
    count = np.arange(times.size, dtype=float)
    intervals = max(1, int(np.ceil((times[-1] - times[0]) / knot)))
    inner = np.linspace(0.0, count[-1], intervals + 1)
    knots = np.concatenate([[0.0] * 3, inner, [count[-1]] * 3])
    basis = BSpline.design_matrix(count, knots, 3).toarray()
    matrix = np.column_stack([basis, rising, steps])[~settling]
    for index in range(kicks.size):
        after = (~settling) & (times > kicks[index]) & (times < (kicks[index + 1] if index + 1 < kicks.size else np.inf))
        if np.count_nonzero(after) < 2:
            raise NoiseError(f"kick {index} leaves fewer than two settled crossings before the next one")
    coefficients, *_ = np.linalg.lstsq(matrix, times[~settling], rcond=None)
    residual = times[~settling] - matrix @ coefficients
    return coefficients[-kicks.size:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(t, v, kicks):
    """Phase (rad) of each kick after the preceding rising zero crossing, by the local period."""
    rise = crossings(t, v, 0.0, "rise")
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rise[rise < kick]
        if before.size < 2:
            raise NoiseError(f"no whole cycle before the kick at {kick:.4g} s")
        period = before[-1] - before[-2]
        phases.append(2 * np.pi * (((kick - before[-1]) / period) % 1.0))
    return np.array(phases)


def fourier_basis(phase, harmonics=HARMONICS):
    phase = np.asarray(phase, dtype=float)
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


def fit_isf(phase, sensitivity, harmonics=HARMONICS):
    """Fourier coefficients of a sensitivity sampled at the given phases (least squares)."""
    phase = np.asarray(phase, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phase.shape != sensitivity.shape or phase.ndim != 1:
        raise NoiseError("phases and sensitivities differ in shape")
    if phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} kicks cannot fix {2 * harmonics + 1} Fourier terms")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(sensitivity))):
        raise NoiseError("the kick results hold a value that is not finite")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phase, harmonics), sensitivity, rcond=None)
    return coefficients


def charge_scale(phase, sensitivity, charges, harmonics=HARMONICS):
    """The series fitted to the kicks of the smallest charge, and the factor by which the larger
    kicks scale it (least squares).

    The larger kicks are judged as a whole, since each one's own departure from the series is mostly
    the series' error between the phases it was fitted at."""
    phase, sensitivity, charges = (np.asarray(value, dtype=float) for value in (phase, sensitivity, charges))
    first = charges == charges.min()
    if np.all(first):
        raise NoiseError("no kick of a larger charge to judge linearity by")
    coefficients = fit_isf(phase[first], sensitivity[first], harmonics)
    fitted = isf_at(coefficients, phase[~first])
    return coefficients, float(np.sum(sensitivity[~first] * fitted) / np.sum(fitted ** 2))


def isf_at(coefficients, phase):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phase, harmonics) @ coefficients


def isf_rms(coefficients):
    """rms over a cycle of a Fourier series, from its coefficients."""
    coefficients = np.asarray(coefficients, dtype=float)
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


def tank_phase_noise(sensitivity, spectra, signs, noise_frequency, carrier, frequency):
    """L(f) (1/Hz) of current noise into the tank, by the impulse-sensitivity relation.

    sensitivity: rad/C at each of P evenly spaced phases. spectra: one-sided current densities
    (A^2/Hz) by phase, source and noise frequency. signs: +1 or -1 by phase and source, the sign of
    each source's path into the tank. Noise near the harmonics is taken at the carrier and folds in
    through the sensitivity's rms less its mean; noise near the offset folds in through the mean of
    sensitivity times noise amplitude (the dc term), source by source."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    signs = np.asarray(signs, dtype=float)
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    phases = sensitivity.size
    if spectra.ndim != 3 or spectra.shape[0] != phases or spectra.shape[2] != noise_frequency.size:
        raise NoiseError(f"spectra of shape {spectra.shape} do not match {phases} phases "
                         f"and {noise_frequency.size} frequencies")
    if signs.shape != spectra.shape[:2] or not np.all(np.isin(signs, (-1.0, 1.0))):
        raise NoiseError("a sign is needed for every phase and source, each +1 or -1")
    if not (np.all(np.isfinite(spectra)) and np.all(spectra >= 0) and np.all(np.isfinite(sensitivity))):
        raise NoiseError("the tank noise or the sensitivity holds a value that is not finite or negative")
    if not noise_frequency[0] <= frequency[0] and frequency[-1] <= noise_frequency[-1] and carrier <= noise_frequency[-1]:
        raise NoiseError("the noise analyses do not cover the offsets and the carrier")

    logs = np.log(np.maximum(spectra, 1e-300))

    def at(target):
        """Densities by phase and source at target (a number, or an array as the last axis), log-log."""
        index = np.searchsorted(noise_frequency, target)
        index = np.clip(index, 1, noise_frequency.size - 1)
        weight = (np.log(target) - np.log(noise_frequency[index - 1])) / (
            np.log(noise_frequency[index]) - np.log(noise_frequency[index - 1]))
        return np.exp(logs[:, :, index - 1] * (1 - weight) + logs[:, :, index] * weight)

    weight = sensitivity[:, None]
    white = at(carrier)
    amplitude = signs * np.sqrt(white)
    harmonic = np.sum(np.mean(weight ** 2 * white, axis=0) - np.mean(weight * amplitude, axis=0) ** 2)
    low = at(frequency)
    direct = signs[:, :, None] * np.sqrt(low)
    baseband = np.sum(np.mean(weight[:, :, None] * direct, axis=0) ** 2, axis=0)
    return (harmonic + baseband) / (2 * (2 * np.pi * frequency) ** 2)


def fm_phase_noise(frequency, gain, voltage_density):
    """L(f) of a noise voltage density (V^2/Hz) that moves the frequency by gain (Hz/V)."""
    frequency = np.asarray(frequency, dtype=float)
    return gain ** 2 * np.asarray(voltage_density, dtype=float) / (2 * frequency ** 2)


def pulsed_current(on, off, duty, white_on, white_off):
    """Pump noise current density (A^2/Hz) when the sources conduct for a share duty of each period.

    Near-dc noise is scaled by duty squared, and white noise by duty, because a pulsed white noise
    folds every band around the reference harmonics down as well."""
    if not 0 < duty < 1:
        raise NoiseError(f"the pump's on-time share must lie between 0 and 1, not {duty}")
    on = np.asarray(on, dtype=float)
    off = np.asarray(off, dtype=float)
    return (duty ** 2 * on + duty * (1 - duty) * white_on
            + (1 - duty) ** 2 * off + duty * (1 - duty) * white_off)


# ngspice raw files

def read_raw(path):
    """Vectors of each plot of an ascii raw file, as a list of {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").split("\n")
    plots, index = [], 0
    try:
        while index < len(lines):
            if not lines[index].startswith("No. Variables:"):
                index += 1
                continue
            count = int(lines[index].split(":")[1])
            points = int(lines[index + 1].split(":")[1])
            while not lines[index].startswith("Variables:"):
                index += 1
            names = [lines[index + 1 + column].split("\t")[2] for column in range(count)]
            index += 1 + count
            if not lines[index].startswith("Values:"):
                raise SimulationError(f"{path}: no values after the variables")
            index += 1
            values = np.empty((points, count))
            for point in range(points):
                while not lines[index].strip():
                    index += 1
                values[point, 0] = float(lines[index].split("\t")[1])
                index += 1
                for column in range(1, count):
                    values[point, column] = float(lines[index].strip())
                    index += 1
            plots.append(dict(zip(names, values.T)))
    except (IndexError, ValueError) as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if not plots:
        raise SimulationError(f"{path} holds no plot")
    return plots


def device_spectra(plot, tolerance=0.02):
    """(frequency, {source: density in output units per root hertz}) of a noise1 plot.

    The sources are the leaves, the vectors that no other vector extends with '_' (a device's
    collector shot noise, not its total), because they are independent; their powers must add up
    to onoise_spectrum, or the file is not what it seems."""
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise SimulationError("the noise plot has no frequency or onoise_spectrum")
    names = [name for name in plot if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = set()
    for name in names:
        for cut in range(len("onoise_"), len(name)):
            if name[cut] == "_":
                prefixes.add(name[:cut])
    totals = {name[len("onoise_"):]: plot[name] for name in names if name not in prefixes}
    if not totals:
        raise SimulationError("the noise plot holds no device contributions (ptspersum must be 1)")
    power = sum(value ** 2 for value in totals.values())
    expected = plot["onoise_spectrum"] ** 2
    if np.any(np.abs(power - expected) > tolerance * expected + 1e-60):
        raise SimulationError("the device contributions do not add up to onoise_spectrum")
    return plot["frequency"], totals


def device_name(source):
    """Instance path of a noise source name such as q.xvco.xq1.qnpn13g2."""
    parts = source.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else source


# lock point

@dataclass
class Lock:
    divide: int
    code: int
    vtune: float
    kvco: float


def lock_point(parameters, divide):
    """Band, vtune and gain where the loop locks for N, after band search and any retry."""
    bands = parameters.bands()
    goal = band_search.target(divide)
    search = band_search.search(bands, parameters.vdd, goal)
    if search.cal_fail:
        raise NoiseError(f"band search fails for N = {divide}")
    acquired = band_search.acquire(bands, search.code, goal, parameters.window)
    if acquired.cal_fail:
        raise NoiseError(f"no band reaches {goal / 1e9:.4f} GHz inside the window")
    code = acquired.code
    vtune = parameters.tuning.vtune
    curve = parameters.tuning.at(code)
    if np.any(np.diff(curve) <= 0):
        raise NoiseError(f"band {code} does not rise with vtune")
    lock = float(np.interp(goal, curve, vtune))
    return Lock(divide, code, lock, parameters.kvco(code, lock))


# oscillator runs

ISF_VECTORS = ("v(tank_p)", "v(tank_n)", "v(div_p)", "v(div_n)", "v(clk_p)", "v(clk_n)",
               "v(pre_p)", "v(pre_n)", "v(half_p)", "v(half_n)",
               "v(xprescaler.clock_p)", "v(xprescaler.clock_n)", "v(xhalf.clock_p)", "v(xhalf.clock_n)",
               "v(xprescaler.m2_p)", "v(xprescaler.m2_n)", "v(xhalf.master_p)", "v(xhalf.master_n)",
               "v(iref_cml)", "v(iref_output)")


@dataclass
class Sensitivity:
    coefficients: np.ndarray
    phases: np.ndarray
    values: np.ndarray
    charges: np.ndarray
    residual: float
    charge_scale: float
    period: float
    waves: dict = field(repr=False)


def phase_gap(phases):
    """Largest gap (rad) between neighbouring phases around the cycle."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * np.pi))
    if ordered.size == 0:
        raise NoiseError("no kick phases")
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))))


def isf_run(workspace, lock, name):
    """One transient of the oscillator with its loads and KICKS + CHECKS charge kicks.

    The kicks are spaced on N fref, and the lock point comes from a band's curve at three tuning
    voltages, which can be a few MHz off; over ten cycles a kick then drifts by a few hundredths of a
    cycle from its place, and at ff (N = 31) twenty kicks covered only two thirds of the cycle. A run
    whose smaller kicks leave a gap of more than two of their steps is repeated once on the period
    that it measured."""
    period = 1 / (lock.divide * FREF)
    run = _isf_transient(workspace, lock, name, period)
    first = run[3] == run[3].min()
    if phase_gap(run[2][first]) > 2 * 2 * np.pi / KICKS:
        print(f"{name}: the kicks left a gap of {phase_gap(run[2][first]) / (2 * np.pi):.2f} of the cycle; "
              f"repeated on the measured period of {run[1] * 1e12:.3f} ps")
        run = _isf_transient(workspace, lock, f"{name}_again", run[1])
    t, measured, phases, charges, shifts, residual, waves, times = run
    values = -2 * np.pi * shifts / measured / charges
    coefficients, scale = charge_scale(phases, values, charges)
    if abs(scale - 1) > LINEARITY:
        raise NoiseError(f"{name}: kicks of {2 * KICK_CHARGE * 1e15:g} fC give {scale:.3f} times the sensitivity "
                         f"of those of {KICK_CHARGE * 1e15:g} fC; the phase shift is not linear")
    if residual > 0.05 * np.median(np.abs(shifts)):
        raise NoiseError(f"{name}: the crossing fit leaves {residual * 1e15:.1f} fs, too much against the kicks' shifts")
    return Sensitivity(coefficients, phases, values, charges, residual, scale, measured,
                       {"t": t, **waves, "kick_start": times[0]})


def _isf_transient(workspace, lock, name, period):
    times, charges = kick_schedule(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    nodeset = oscillator.bench_nodeset(workspace)

    def deck(attempt):
        if attempt >= len(ATTEMPTS):
            return None
        reltol, first, seeded = ATTEMPTS[attempt]
        lines = oscillator.fixture(workspace, lock.code, lock.vtune, True, nodeset=nodeset if seeded else "")
        lines += [
            kick_source(times, charges),
            f".ic v(tank_p)={{vcc+{oscillator.KICK:g}}} v(tank_n)={{vcc-{oscillator.KICK:g}}}",
            f".options method=trap klu reltol={reltol:g}",
            ".control",
            f"tran {first:g} {stop:.6e} 0 {KICK_STEP:g}",
            f"wrdata {name}.dat " + " ".join(ISF_VECTORS),
            ".endc",
        ]
        return "\n".join(lines)

    workspace.run_retrying(name, deck)
    t, columns = workspace.table(f"{name}.dat", stop)
    if len(columns) != len(ISF_VECTORS):
        raise SimulationError(f"{name} wrote {len(columns)} vectors, not {len(ISF_VECTORS)}")
    waves = dict(zip(ISF_VECTORS, columns))
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    shifts, residual = kick_shifts(t, tank, times, period)
    phases = kick_phases(t, tank, times)
    measured = float(np.mean(np.diff(crossings(t, tank, 0.0, "rise")[-4:])))
    return t, measured, phases, charges, shifts, residual, waves, times


def _frozen_levels(sensitivity, phases=PHASES):
    """Tank voltages at evenly spaced phases of the cycle before the first kick."""
    t = sensitivity.waves["t"]
    positive, negative = sensitivity.waves["v(tank_p)"], sensitivity.waves["v(tank_n)"]
    rise = crossings(t, positive - negative, 0.0, "rise")
    rise = rise[rise < sensitivity.waves["kick_start"] - KICK_WIDTH]
    if rise.size < 2:
        raise NoiseError("no settled cycle before the first kick")
    instants = rise[-2] + np.arange(phases) / phases * (rise[-1] - rise[-2])
    return np.interp(instants, t, positive), np.interp(instants, t, negative)


def tank_noise_deck(workspace, lock, positive, negative, name):
    """Frozen operating points of the oscillator at each phase, with the tank held by two sources.

    The current each source takes is the noise the rest of the circuit drives into that tank node
    with the node held, and half their difference is the floating current that the kicks model.
    The buffers' prescaler and divider are left out (their reference devices stay), because the
    operating point does not converge with them; at phase 0 the buffers' own output noise and the
    varactor gate noise are taken too."""
    lines = oscillator.fixture(workspace, lock.code, lock.vtune, None, source="ac",
                               nodeset=oscillator.bias_nodeset(workspace))
    lines += [
        f"vforce_p tank_p 0 dc {positive[0]:.6f}",
        f"vforce_n tank_n 0 dc {negative[0]:.6f}",
        "hsense_p sense_p 0 vforce_p 0.5",
        "hsense_n sense_n 0 vforce_n 0.5",
        ".control",
        "set filetype=ascii",
    ]
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
    for index, (high, low) in enumerate(zip(positive, negative)):
        lines += [
            f"alter vforce_p dc = {high:.6f}",
            f"alter vforce_n dc = {low:.6f}",
            f"noise v(sense_p,sense_n) vtune_source {sweep} 1",
            "setplot noise1",
            f"write {name}_{index}.raw",
            "destroy all",
        ]
    lines += [f"alter vforce_p dc = {positive[0]:.6f}", f"alter vforce_n dc = {negative[0]:.6f}"]
    outputs = [("div", "v(div_p,div_n)"), ("clk", "v(clk_p,clk_n)")]
    outputs += [(gate, f"v(xvco.{gate})") for gate in VARACTOR_GATES]
    for label, output in outputs:
        lines += [
            f"noise {output} vtune_source {sweep} 0",
            "setplot noise1",
            f"wrdata {name}_{label}.dat onoise_spectrum",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines), [label for label, _ in outputs]


@dataclass
class TankNoise:
    frequency: np.ndarray
    sources: list
    spectra: np.ndarray
    signs: np.ndarray
    outputs: dict


def tank_noise(workspace, lock, sensitivity, name):
    positive, negative = _frozen_levels(sensitivity)
    body, labels = tank_noise_deck(workspace, lock, positive, negative, name)
    workspace.run(name, body)
    frequency, sources, rows = None, None, []
    for index in range(positive.size):
        grid, totals = device_spectra(read_raw(workspace.directory / f"{name}_{index}.raw")[0])
        if sources is None:
            frequency, sources = grid, sorted(totals)
        elif sorted(totals) != sources or not np.allclose(grid, frequency):
            raise SimulationError(f"{name}: phase {index} lists other sources or frequencies")
        rows.append([totals[source] ** 2 for source in sources])
    spectra = np.array(rows)
    devices = [device_name(source) for source in sources]
    tail = np.array([device.startswith(TAIL_PATH) for device in devices])
    if not any(device.startswith("xvco.xqt") for device in devices):
        raise NoiseError(f"{name}: no tail device among the noise sources; the oscillator's names have changed")
    steer = np.sign(positive - negative)
    steer[steer == 0] = 1.0
    signs = np.where(tail[None, :], steer[:, None], 1.0)
    outputs = {}
    for label in labels:
        grid, (density,) = workspace.table(f"{name}_{label}.dat")
        if not np.allclose(grid, frequency):
            raise SimulationError(f"{name}: the {label} noise has other frequencies")
        outputs[label] = density
    return TankNoise(frequency, sources, spectra, signs, outputs)


def oscillator_phase_noise(sensitivity, noise, lock, frequency):
    """L(f) of the free-running oscillator at the lock point: tank noise and varactor gate FM."""
    phases = 2 * np.pi * np.arange(noise.spectra.shape[0]) / noise.spectra.shape[0]
    weight = isf_at(sensitivity.coefficients, phases)
    carrier = 1 / sensitivity.period
    tank = tank_phase_noise(weight, noise.spectra, noise.signs, noise.frequency, carrier, frequency)

    # each varactor group moves the frequency by a share of the gain, with the shares adding up to
    # the gain, so the worst gate node's noise times the whole gain bounds the sum
    gates = np.max([noise.outputs[gate] ** 2 for gate in VARACTOR_GATES], axis=0)
    gate = np.exp(np.interp(np.log(frequency), np.log(noise.frequency), np.log(gates)))
    return tank + fm_phase_noise(frequency, lock.kvco, gate)


# pump and filter

def pump_noise(workspace, lock, name):
    """Pump output noise current density (A^2/Hz) in lock, weighted by its on-time, and the duty."""
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, code=RESET_CODE, vco_load=False)
    run = pump.net_charge(workspace, fixture, lock.vtune, 0.0, f"{name}_charge")
    duty = max(run.up_width, run.dn_width) * FREF
    on, off = f"{fixture.vdd:.4f}", "0"
    drive = {"up": on, "up_b": off, "dn": on, "dn_b": off}
    lines = [fixture.supplies(), fixture.bias(vco_present=False), fixture.controls()]
    for net, level in drive.items():
        lines += [f"vdrive_{net} {net}_set 0 {level}", f"xrdrive_{net} {net}_set {net} 0 rppd w=1u l=3.5u",
                  f"xw_{net} {net} 0 cparasitic c=8f"]
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
    lines += [
        "xpump vddp 0 iref_pump up up_b dn dn_b icp1 icp0 hold vctrl charge_pump",
        "xw_iref_pump iref_pump 0 cparasitic c=30f",
        f"vhold vctrl 0 dc {lock.vtune:.4f} ac 1",
        "hsense sense 0 vhold 1",
        oscillator.bias_nodeset(workspace),
        ".control",
        f"noise v(sense) vhold {sweep} 0",
        "setplot noise1",
        f"wrdata {name}_on.dat onoise_spectrum",
        "destroy all",
    ]
    for net, level in drive.items():
        lines.append(f"alter vdrive_{net} dc = {off if level == on else on}")
    lines += [f"noise v(sense) vhold {sweep} 0", "setplot noise1", f"wrdata {name}_off.dat onoise_spectrum", ".endc"]
    workspace.run(name, "\n".join(lines))
    frequency, (on_density,) = workspace.table(f"{name}_on.dat")
    grid, (off_density,) = workspace.table(f"{name}_off.dat")
    if not np.allclose(grid, frequency):
        raise SimulationError(f"{name}: the two noise runs have other frequencies")
    white_on = float(np.interp(np.log(FREF / 2), np.log(frequency), on_density ** 2))
    white_off = float(np.interp(np.log(FREF / 2), np.log(frequency), off_density ** 2))
    density = pulsed_current(on_density ** 2, off_density ** 2, duty, white_on, white_off)
    return frequency, density, duty


def filter_noise(workspace, parameters, lock, name):
    """Noise voltage density (V^2/Hz) at vtune from the filter's resistors, pump open."""
    c3 = float(np.interp(lock.vtune, list(parameters.window), parameters.c3))
    side = np.sqrt(c3 / 1.5e-15)
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
    lines = [
        "xfilter vctrl vtune 0 loop_filter",
        f"xc3 vtune 0 cap_cmim w={side:.2f}u l={side:.2f}u",
        "xw_vtune vtune 0 cparasitic c=30f",
        "xw_vctrl vctrl 0 cparasitic c=15f",
        f"vset vset 0 dc {lock.vtune:.4f} ac 1",
        "* a bench-only bias tee holds the dc level and is open at every noise frequency",
        "lset vset vctrl 1e6",
        ".control",
        f"noise v(vtune) vset {sweep} 0",
        "setplot noise1",
        f"wrdata {name}.dat onoise_spectrum",
        ".endc",
    ]
    workspace.run(name, "\n".join(lines))
    frequency, (density,) = workspace.table(f"{name}.dat")
    return frequency, density ** 2


# dividers and output path

def slew(t, v, level, edge="both"):
    """Median |dv/dt| (V/s) at the crossings of level, from the two samples around each."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    kinds = ("rise", "fall") if edge == "both" else (edge,)
    times = np.concatenate([crossings(t, v, level, kind) for kind in kinds])
    if times.size == 0:
        raise NoiseError("no crossing to take a slew from")
    index = np.clip(np.searchsorted(t, times), 1, t.size - 1)
    return float(np.median(np.abs((v[index] - v[index - 1]) / (t[index] - t[index - 1]))))


EDGE_OUTPUT = ("v(quarter_p)", "v(quarter_n)", "v(xsecond.clock_p)", "v(xsecond.clock_n)", "v(clock_out)",
               "v(xoutput.stage_p)", "v(xoutput.stage_n)")
EDGE_DIVIDER = ("v(pre_clk)", "v(fb)", "v(xdetector.ck_f)", "v(xdetector.ck_r)", "v(xtocmos.amp_p)")


def _bias_lines(workspace, cml=0, output=0):
    """The bias cell, with the shares of the blocks a deck leaves out drawn by npn reference devices."""
    lines = [
        "vcc vcc 0 dc {vcc}",
        "vdd vdd 0 dc {vdd}",
        "xbias vcc vdd 0 vdd bias_ok iref_vco iref_cml iref_output iref_pump bias",
    ]
    for net, count in (("iref_vco", 1), ("iref_pump", 1), ("iref_cml", cml), ("iref_output", output)):
        for index in range(count):
            lines += [f"xqload_{net}{index} {net} {net} {net}_e{index} 0 npn13G2 Nx=1",
                      f"xrload_{net}{index} {net}_e{index} 0 0 rppd w=1u l=7.5u"]
    lines.append(oscillator.bias_nodeset(workspace))
    return lines


def edge_runs(workspace, carrier, name):
    """Edges of the output path from a tank-rate sine, and of the converter, counters and detector
    input from a prescaler-rate sine; waveforms for the slews and the latches' levels."""
    quarter = carrier / 4
    output = _bias_lines(workspace, cml=1) + [
        f"vclock_p clock_source_p 0 sin({{vcc-0.15}} 0.15 {carrier:.6e} 0 0 0)",
        f"vclock_n clock_source_n 0 sin({{vcc-0.15}} 0.15 {carrier:.6e} 0 0 180)",
        "xrclock_p clock_source_p clock_p 0 rppd w=2u l=2.16u",
        "xrclock_n clock_source_n clock_n 0 rppd w=2u l=2.16u",
        "xw_clock_p clock_p 0 cparasitic c=15f",
        "xw_clock_n clock_n 0 cparasitic c=15f",
        "xfirst vcc 0 iref_cml clock_p clock_n half_p half_n divide_by_two",
        "xw_half_p half_p 0 cparasitic c=10f",
        "xw_half_n half_n 0 cparasitic c=10f",
        "xsecond vcc 0 iref_cml half_p half_n quarter_p quarter_n divide_by_two",
        "xw_quarter_p quarter_p 0 cparasitic c=10f",
        "xw_quarter_n quarter_n 0 cparasitic c=10f",
        "xoutput vcc vdd 0 iref_output quarter_p quarter_n vdd vdd clock_out output_buffer",
        "xw_out clock_out 0 cparasitic c=50f",
        "xspine spine clock_out vdd 0 sg13g2_buf_8",
        ".options method=trap klu",
        ".control",
        f"tran 1e-13 {6 / quarter:.6e} 0 2e-12",
        f"wrdata {name}_output.dat " + " ".join(EDGE_OUTPUT),
        ".endc",
    ]
    stop = 20 / quarter
    divider = _bias_lines(workspace, cml=3) + [
        "vdd_counters vdd_counters 0 pwl(0 0 0.1n 0 0.6n {vdd})",
        f"vpre_p pre_source_p 0 sin({{vcc-0.15}} 0.15 {quarter:.6e} 0 0 0)",
        f"vpre_n pre_source_n 0 sin({{vcc-0.15}} 0.15 {quarter:.6e} 0 0 180)",
        "xrpre_p pre_source_p pre_p 0 rppd w=1u l=3.6u",
        "xrpre_n pre_source_n pre_n 0 rppd w=1u l=3.6u",
        "xw_pre_p pre_p 0 cparasitic c=8f",
        "xw_pre_n pre_n 0 cparasitic c=8f",
        "xtocmos vcc vdd 0 pre_p pre_n pre_clk cml_to_cmos",
        "xw_pre_clk pre_clk 0 cparasitic c=10f",
        "vp2 p2 0 {vdd}", "vp1 p1 0 {vdd}", "vp0 p0 0 {vdd}",
        "vs2 s2 0 {vdd}", "vs1 s1 0 0", "vs0 s0 0 0",
        "xcounters vdd_counters 0 pre_clk p2 p1 p0 s2 s1 s0 mc fb counters",
        "xtocml vcc vdd 0 mc mc_p mc_n cmos_to_cml",
        "xw_mc mc 0 cparasitic c=10f",
        "xw_mc_p mc_p 0 cparasitic c=10f",
        "xw_mc_n mc_n 0 cparasitic c=10f",
        "xw_fb fb 0 cparasitic c=20f",
        pump.clock("ref", 2e-9, workspace.vdd),
        "xw_ref ref 0 cparasitic c=20f",
        "xdetector vdd 0 ref fb up up_b dn dn_b pfd",
        *(f"xw_{net} {net} 0 cparasitic c=45f" for net in ("up", "up_b", "dn", "dn_b")),
        ".options method=trap klu",
        ".control",
        f"tran 1e-13 {stop:.6e} 0 5e-12",
        f"wrdata {name}_divider.dat " + " ".join(EDGE_DIVIDER),
        ".endc",
    ]
    workspace.run(f"{name}_output", "\n".join(output), include=[STDCELLS])
    workspace.run(f"{name}_divider", "\n".join(divider))
    t, columns = workspace.table(f"{name}_output.dat", 6 / quarter)
    waves = dict(zip(EDGE_OUTPUT, columns))
    waves["t_output"] = t
    t, columns = workspace.table(f"{name}_divider.dat", stop)
    waves.update(dict(zip(EDGE_DIVIDER, columns)))
    waves["t_divider"] = t
    return waves


# stage decks

def block_devices(netlist_text, block):
    """(ports, {instance: (model, nodes, parameters)}) of a subcircuit, continuation lines joined
    and comments dropped."""
    lines = netlist_lines(netlist_text)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == block:
            ports, inside = words[2:], True
        elif inside and head == ".ends":
            break
        elif inside and head.startswith("x"):
            index, model = oscillator.device_model(words)
            if model is None:
                raise NoiseError(f"{block}: {words[0]} is not a kit device")
            devices[words[0]] = (model, words[1:index], words[index + 1:])
    if ports is None:
        raise NoiseError(f"subcircuit {block} is missing from the netlist")
    return ports, devices


def named_devices(netlist_text, block, instances, schematic=None):
    """The block's ports and {instance: (model, nodes, parameters)} of its named devices.

    An extracted block renumbers its resistors and writes device names in another case, so a
    name that the netlist lacks is found as the one device of the same model on the same nodes
    that the schematic gives it (a resistor's two ends either way round)."""
    ports, devices = block_devices(netlist_text, block)
    by_name = {instance.lower(): device for instance, device in devices.items()}
    found, wanted = {}, []
    for instance in instances:
        if instance.lower() in by_name:
            found[instance] = by_name[instance.lower()]
        else:
            wanted.append(instance)
    if not wanted:
        return ports, found
    path = Path(schematic or Path("circuits") / f"{block}.sp")
    if not path.is_file():
        raise NoiseError(f"{block} has no {', '.join(wanted)}, and {path} is not there to find them by their nodes")
    _, drawn = block_devices(path.read_text(), block)
    drawn = {instance.lower(): device for instance, device in drawn.items()}

    def key(model, nodes):
        ends = tuple(sorted(nodes[:2])) if model == "rppd" else tuple(nodes[:2])
        return model, ends, tuple(nodes[2:])

    for instance in wanted:
        if instance.lower() not in drawn:
            raise NoiseError(f"{block} has no {instance}, which its noise stage is built from")
        model, nodes, _ = drawn[instance.lower()]
        matches = [device for device in devices.values() if key(device[0], device[1]) == key(model, nodes)]
        if len(matches) != 1:
            raise NoiseError(f"{block}: {len(matches)} devices match {instance} of the schematic by model and nodes")
        found[instance] = matches[0]
    return ports, found


def part(netlist_text, block, instances, name, rename=None, inner=()):
    """A bench subcircuit of some of a block's devices as the netlist gives them, and its ports.

    rename maps an instance to {node: new node}, which sets a device of the block apart (a load
    resistor's supply end moved to a bench source, say). The ports are the block's own ports, the
    renamed nodes and the inner nodes that the kept devices reach."""
    block_ports, devices = named_devices(netlist_text, block, instances)
    rename = rename or {}
    body, reached = [], set()
    for instance in instances:
        model, nodes, parameters = devices[instance]
        nodes = [rename.get(instance, {}).get(node, node) for node in nodes]
        reached.update(nodes)
        body.append(" ".join([instance, *nodes, model, *parameters]))
    added = sorted({node for change in rename.values() for node in change.values()} & reached)
    ports = [port for port in block_ports if port in reached] + added
    ports += [node for node in inner if node in reached and node not in ports]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]), ports


def gate_loads(netlist_text, block, node, label):
    """The MOS gates of a block on node, each a device with drain, source and bulk on its own rail."""
    _, devices = block_devices(netlist_text, block)
    lines = []
    for instance, (model, nodes, parameters) in devices.items():
        if model.startswith("sg13_lv") and nodes[1] == node:
            rail = "0" if model.endswith("nmos") else "vdd"
            lines.append(" ".join([f"{instance}_{label}", rail, label, rail, rail, model, *parameters]))
    if not lines:
        raise NoiseError(f"{block} has no gate on {node}")
    return lines


def inverter(netlist_text, block, input_node, output_node, name):
    """The MOS devices of a block with their gate on input_node and drain on output_node."""
    _, devices = block_devices(netlist_text, block)
    chosen = [instance for instance, (model, nodes, _) in devices.items()
              if model.startswith("sg13_lv") and nodes[1] == input_node and nodes[0] == output_node]
    kinds = sorted(devices[instance][0] for instance in chosen)
    if kinds != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise NoiseError(f"{block}: {input_node} to {output_node} is not one inverter ({', '.join(chosen) or 'nothing'})")
    return part(netlist_text, block, chosen, name, inner=(input_node, output_node))


# The CML stages are taken each as its output latch alone, transparent under a static clock, with
# its data input held balanced by bench sources through the driving latch's own load resistors and
# its tail mirrored from the bias cell. A whole divider has no well-conditioned DC state with its
# output at the crossing (the hold pairs' loop gain exceeds one), so it is not simulated whole.
PRESCALER_LATCH = ("xqref", "xrref", "xqckp", "xqckps", "xrckps", "xqckn", "xqckns", "xrckns",
                   "xqq2p", "xqq2ps", "xrq2ps", "xqq2n", "xqq2ns", "xrq2ns",
                   "xrs2p", "xrs2n", "xqs2tp", "xqs2tn", "xqs2hp", "xqs2hn", "xqs2ct", "xqs2ch", "xqs2s", "xrs2s",
                   "xrm2p", "xrm2n")
DIVIDER_LATCH = ("xqref", "xrref", "xqfollowp", "xqfollown", "xqsourcep", "xrsourcep", "xqsourcen", "xrsourcen",
                 "xrslavep", "xrslaven", "xqstrackp", "xqstrackn", "xqsholdp", "xqsholdn", "xqsclockp", "xqsclockn",
                 "xqstail", "xrstail", "xrmasterp", "xrmastern")
OUTPUT_FRONT = ("xqref", "xrref", "xqfollowp", "xqfollown", "xqsourcep", "xrsourcep", "xqsourcen", "xrsourcen",
                "xrshared", "xrloadp", "xrloadn", "xqpairp", "xqpairn", "xqtail", "xrtail")

# each CMOS block is taken at its last inverter, its input held at the level that puts its output at
# vdd / 2, with its real gate loads; the block's other inverting stages count as equal contributions,
# because a chain held at its threshold as a whole has a gain no sweep can resolve. The output
# buffer's last inverter has no gate inside the block on its output, only the spine's buffer.
INVERTERS = {
    "converter": ("cml_to_cmos", "mid", "out", ("counters", "clk"), 10e-15, 2),
    "counters": ("counters", "count_high_b", "fb", ("pfd", "fb"), 20e-15, 3),
    "detector_fb": ("pfd", "fb_b", "ck_f", ("pfd", "ck_f"), 0.0, 2),
    "detector_ref": ("pfd", "ref_b", "ck_r", ("pfd", "ck_r"), 0.0, 2),
    "output_buffer": ("output_buffer", "gated_b", "out", (None, None), 50e-15, 5),
}
INVERTING_STAGES = {stage: value[-1] for stage, value in INVERTERS.items()}
SWEEP_STEP = 2e-4
BALANCE = 0.01

# what each source and stage covers and leaves out, printed with the budget
SOURCE_COVERS = {
    "vco": "tank noise from .noise at 24 frozen points of the cycle with the tank held by sources (the buffers' "
           "prescaler and divide_by_two left out, their reference devices kept), weighted by the impulse "
           "sensitivity of one kick transient, and the varactor gates' noise as FM at the whole gain; "
           "high-passed by the loop",
    "pump": "the pump's output noise at the lock voltage with both sources on and both off, weighted by the "
            "on-time of a charge run at zero skew; low-passed by the loop; not the detector's reset timing",
    "filter": "the filter's resistors at vtune with the pump open and the varactor node as a cap_cmim of the "
              "measured C3; high-passed by the loop",
    "divider": "the divider and detector input stages below, sampled at fref and low-passed by the loop",
    "output": "the output-path stages below, sampled at the output clock rate, outside the loop",
}

# A stage's node noise is taken whole at a static point, so a high-gain node that the edge crosses
# faster than its own time constant (the converter's amplifier, the inverters) is overstated.
COVERS = {
    "vco_div": "the oscillator's divider buffer output, frozen at the tank's zero crossing",
    "vco_clk": "the oscillator's output-path buffer, frozen at the tank's zero crossing",
    "prescaler": "ff2's slave latch (loads, track pair, tail) and its q2 followers; not the master, "
                 "the gates or ff1 and ff3, which settle before the clock edge",
    "prescaler_clock": "the clock followers under a static clock, loaded by one latch's clock pair",
    "converter_amplifier": "the converter's followers, dividers and amplifier at balance",
    "converter": "its last inverter, twice",
    "counters": "the fb driver, three times for the register stages ahead of it",
    "detector_fb": "the fb input inverter pair, as its second inverter twice",
    "detector_ref": "the ref input inverter pair, as its second inverter twice",
    "divide_by_two": "the slave latch (loads, track pair, tail); not the master, settled before the clock edge",
    "divide_by_two_clock": "the clock followers under a static clock, loaded by one latch's clock pair",
    "output_front": "the buffer's input followers and CML pair at balance; not the coupling capacitor's "
                    "trim path or the duty integrator",
    "output_buffer": "its last inverter, five times for the converter's three inverters, the gate and itself",
}


def instance_line(instance, name, ports, nodes):
    """An instance of a bench subcircuit with each port named to its deck node."""
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise NoiseError(f"{name} has ports {', '.join(unknown)} that its deck does not connect")
    return f"{instance} {' '.join(nodes[port] for port in ports)} {name}"


def _source_pair(netlist_text, block, instances, name, label, level):
    """Two of a block's load resistors with their supply end on a bench source at level."""
    text, ports = part(netlist_text, block, instances, name, {instance: {"vcc": "source"} for instance in instances})
    nodes = {"source": f"{label}_source", "vss": "0", "out_p": f"{label}_p", "out_n": f"{label}_n"}
    return [text, f"v{label}_source {label}_source 0 dc {level:.5f}", instance_line(f"x{label}_source", name, ports, nodes)]


def _clock_lines(label):
    """A static clock from the oscillator's buffer loads, clock_n high, which holds a slave latch
    transparent."""
    return [
        f"v{label}_high {label}_high 0 dc {{vcc}}",
        f"v{label}_low {label}_low 0 dc {{vcc-0.3}}",
        f"xr{label}_p {label}_low {label}_p 0 rppd w=2u l=2.16u",
        f"xr{label}_n {label}_high {label}_n 0 rppd w=2u l=2.16u",
        f"xw_{label}_p {label}_p 0 cparasitic c=15f",
        f"xw_{label}_n {label}_n 0 cparasitic c=15f",
    ]


def cml_deck(netlist_text, levels):
    """Bias cell, one output latch of the prescaler and of a divide_by_two, the output buffer's
    front and the whole converter, each at its crossing; {stage: (output, check)}."""
    prescaler, prescaler_ports = part(netlist_text, "prescaler", PRESCALER_LATCH, "prescaler_latch",
                                      {"xrm2p": {"vcc": "data"}, "xrm2n": {"vcc": "data"}})
    divider, divider_ports = part(netlist_text, "divide_by_two", DIVIDER_LATCH, "divider_latch",
                                  {"xrmasterp": {"vcc": "data"}, "xrmastern": {"vcc": "data"}})
    front, front_ports = part(netlist_text, "output_buffer", OUTPUT_FRONT, "buffer_front")
    supplies = {"vcc": "vcc", "vdd": "vdd", "vss": "0", "iref_cml": "iref_cml", "iref_output": "iref_output"}
    lines = [prescaler, divider, front]
    lines += _clock_lines("pclock") + [
        f"vpre_data pre_data 0 dc {levels['prescaler_data']:.5f} ac 1",
        instance_line("xpre", "prescaler_latch", prescaler_ports,
                      {**supplies, "in_p": "pclock_p", "in_n": "pclock_n", "out_p": "pre_p", "out_n": "pre_n",
                       "data": "pre_data"}),
        "xw_pre_p pre_p 0 cparasitic c=8f",
        "xw_pre_n pre_n 0 cparasitic c=8f",
        "* the converter's followers",
        "xw_load_p pre_p 0 cparasitic c=10f",
        "xw_load_n pre_n 0 cparasitic c=10f",
    ]
    lines += _clock_lines("hclock") + [
        f"vhalf_data half_data 0 dc {levels['divider_data']:.5f}",
        instance_line("xhalf", "divider_latch", divider_ports,
                      {**supplies, "in_p": "hclock_p", "in_n": "hclock_n", "out_p": "half_p", "out_n": "half_n",
                       "data": "half_data"}),
        "* wire and the next stage's clock followers",
        "xw_half_p half_p 0 cparasitic c=20f",
        "xw_half_n half_n 0 cparasitic c=20f",
    ]
    lines += _source_pair(netlist_text, "divide_by_two", ("xrslavep", "xrslaven"), "quarter_source", "quarter",
                          levels["quarter_level"])
    lines += [
        instance_line("xfront", "buffer_front", front_ports, {**supplies, "in_p": "quarter_p", "in_n": "quarter_n"}),
        "xw_quarter_p quarter_p 0 cparasitic c=10f",
        "xw_quarter_n quarter_n 0 cparasitic c=10f",
        "* the coupling capacitor in series with the first inverter's gates",
        "xw_stage_n xfront.stage_n 0 cparasitic c=5f",
    ]
    lines += _source_pair(netlist_text, "prescaler", ("xrs2p", "xrs2n"), "converter_source", "convert",
                          levels["converter_level"])
    lines += [
        "xconvert vcc vdd 0 convert_p convert_n convert_out cml_to_cmos",
        "xw_convert_p convert_p 0 cparasitic c=8f",
        "xw_convert_n convert_n 0 cparasitic c=8f",
        "xw_convert_out convert_out 0 cparasitic c=10f",
    ]
    stages = {
        "prescaler": ("v(pre_p,pre_n)", "balanced"),
        "prescaler_clock": ("v(xpre.clock_p,xpre.clock_n)", "clock"),
        "divide_by_two": ("v(half_p,half_n)", "balanced"),
        "divide_by_two_clock": ("v(xhalf.clock_p,xhalf.clock_n)", "clock"),
        "output_front": ("v(xfront.stage_p,xfront.stage_n)", "balanced"),
        "converter_amplifier": ("v(xconvert.amp_p)", "level"),
    }
    return lines, stages


def cmos_deck(netlist_text, levels, vdd):
    """The last inverter of each CMOS block with its input on a source and its real gate loads."""
    lines = ["vdd vdd 0 dc {vdd}"]
    stages = {}
    for stage, (block, input_node, output_node, (load_block, load_node), wire, _) in INVERTERS.items():
        text, ports = inverter(netlist_text, block, input_node, output_node, f"{stage}_inverter")
        nodes = {"vdd": "vdd", "vss": "0", input_node: f"{stage}_in", output_node: f"{stage}_out"}
        lines += [text, f"v{stage} {stage}_in 0 dc {levels.get(stage, vdd / 2):.5f} ac 1",
                  instance_line(f"x{stage}", f"{stage}_inverter", ports, nodes)]
        if load_block:
            lines += gate_loads(netlist_text, load_block, load_node, f"{stage}_out")
        if wire:
            lines.append(f"xw_{stage} {stage}_out 0 cparasitic c={wire * 1e15:g}f")
        stages[stage] = (f"v({stage}_out)", "half")
    lines.append("xspine spine output_buffer_out vdd 0 sg13g2_buf_8")
    return lines, stages


def stage_thresholds(workspace, netlist_text, name):
    """Input levels that put each CMOS block's last inverter at vdd / 2, by DC sweeps."""
    vdd = workspace.vdd
    lines, stages = cmos_deck(netlist_text, {}, vdd)
    lines += [".control"]
    for stage, (output, _) in stages.items():
        lines += [f"dc v{stage} {0.2 * vdd:.4f} {0.8 * vdd:.4f} {SWEEP_STEP:g}", f"wrdata {name}_{stage}.dat {output}"]
    lines.append(".endc")
    workspace.run(name, "\n".join(lines), include=[STDCELLS])
    levels = {}
    for stage in stages:
        x, (y,) = workspace.table(f"{name}_{stage}.dat")
        found = crossings(x, y, vdd / 2, "fall")
        if found.size != 1 or crossings(x, y, vdd / 2, "rise").size:
            raise NoiseError(f"{stage}: the inverter's output does not fall once through vdd / 2 over the sweep")
        levels[stage] = float(found[0])
    return levels


def operating_level(value, check, vdd, what):
    """A stage's printed operating level, which must sit where its edge is made: a CML output at
    its crossing, a static clock holding the slave open, a CMOS output at vdd / 2."""
    if value is None or not np.isfinite(value):
        raise NoiseError(f"{what} printed no operating level")
    if check == "balanced" and abs(value) > BALANCE:
        raise NoiseError(f"{what} sits at {value * 1e3:.1f} mV, not at its crossing")
    if check == "half" and abs(value - vdd / 2) > 0.05 * vdd:
        raise NoiseError(f"{what} sits at {value:.3f} V, not at vdd / 2")
    if check == "clock" and value > -0.2:
        raise NoiseError(f"{what} sits at {value:.3f} V, so the static clock does not hold the latch open")
    if check not in ("balanced", "half", "clock", "level"):
        raise NoiseError(f"{what}: no check is named {check!r}")
    return float(value)


def stage_noise(workspace, netlist_text, levels, name):
    """Output noise density (V/rtHz) of every stage at its crossing: {stage: density}, the
    frequencies and the converter amplifier's level.

    One deck holds the CML stages with the bias cell and one the CMOS inverters, so a stage that
    fails takes its deck's stages with it and the bench gives no total."""
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
    cml_lines, cml_stages = cml_deck(netlist_text, levels)
    cmos_lines, cmos_stages = cmos_deck(netlist_text, levels, workspace.vdd)
    decks = {
        "cml": (_bias_lines(workspace, cml=1, output=0) + cml_lines, cml_stages, "vpre_data", []),
        "cmos": (cmos_lines, cmos_stages, "vcounters", [STDCELLS]),
    }
    spectra, frequency, measured = {}, None, {}
    for deck, (lines, stages, source, include) in decks.items():
        body = lines + [".control", "op"]
        for stage, (output, _) in stages.items():
            body += [f"let {stage}_level = {output}", f"print {stage}_level"]
        for stage, (output, _) in stages.items():
            body += [f"noise {output} {source} {sweep} 0", "setplot noise1",
                     f"wrdata {name}_{stage}.dat onoise_spectrum", "destroy all"]
        body.append(".endc")
        figures = workspace.run(f"{name}_{deck}", "\n".join(body), include=include)
        for stage, (output, check) in stages.items():
            measured[stage] = operating_level(figures.get(f"{stage}_level"), check, workspace.vdd, f"{name}: {output}")
            grid, (density,) = workspace.table(f"{name}_{stage}.dat")
            if frequency is not None and not np.allclose(grid, frequency):
                raise SimulationError(f"{name}: {stage} has other noise frequencies")
            frequency, spectra[stage] = grid, density
    return frequency, spectra, measured


def _mean_level(waves, keep, *nodes):
    return float(np.mean(np.mean([waves[node][keep] for node in nodes], axis=0)))


def stage_spectra(workspace, sensitivity, name="stages"):
    """Edge runs and the stage noise decks, which serve every N: (frequency, {stage: density},
    the levels the decks printed, the edge waveforms)."""
    netlist_text = Path(workspace.netlist).read_text()
    waves = sensitivity.waves
    edges = edge_runs(workspace, 1 / sensitivity.period, f"{name}_edges")
    late = waves["t"] >= waves["kick_start"] - 1.5e-9
    settled = edges["t_output"] >= edges["t_output"][-1] / 2
    levels = {
        "prescaler_data": _mean_level(waves, late, "v(xprescaler.m2_p)", "v(xprescaler.m2_n)"),
        "divider_data": _mean_level(waves, late, "v(xhalf.master_p)", "v(xhalf.master_n)"),
        "converter_level": _mean_level(waves, late, "v(pre_p)", "v(pre_n)"),
        "quarter_level": _mean_level(edges, settled, "v(quarter_p)", "v(quarter_n)"),
    }
    levels.update(stage_thresholds(workspace, netlist_text, f"{name}_sweeps"))
    frequency, spectra, measured = stage_noise(workspace, netlist_text, levels, f"{name}_noise")
    return frequency, spectra, measured, edges


def stage_slews(waves, edges, measured, vdd):
    """{stage: (path, slew at its crossing, spectrum it takes)}, the oscillator and first divider
    from the impulse sensitivity run, the rest from the edge runs."""
    t, t_output, t_divider = waves["t"], edges["t_output"], edges["t_divider"]
    late = t >= waves["kick_start"] - 1.5e-9
    settled = t_output >= t_output[-1] / 2
    half = vdd / 2

    def pair(source, time, prefix, keep):
        return time[keep], (source[f"v({prefix}_p)"] - source[f"v({prefix}_n)"])[keep]

    return {
        "vco_div": ("divider", slew(*pair(waves, t, "div", late), 0.0), "div"),
        "prescaler": ("divider", slew(*pair(waves, t, "pre", late), 0.0), "prescaler"),
        "prescaler_clock": ("divider", slew(*pair(waves, t, "xprescaler.clock", late), 0.0), "prescaler_clock"),
        "converter_amplifier": ("divider", slew(t_divider, edges["v(xtocmos.amp_p)"], measured["converter_amplifier"]),
                                "converter_amplifier"),
        "converter": ("divider", slew(t_divider, edges["v(pre_clk)"], half, "rise"), "converter"),
        "counters": ("divider", slew(t_divider, edges["v(fb)"], half, "rise"), "counters"),
        "detector_fb": ("divider", slew(t_divider, edges["v(xdetector.ck_f)"], half, "rise"), "detector_fb"),
        "detector_ref": ("divider", slew(t_divider, edges["v(xdetector.ck_r)"], half, "rise"), "detector_ref"),
        "vco_clk": ("output", slew(*pair(waves, t, "clk", late), 0.0), "clk"),
        "first_divide_by_two": ("output", slew(*pair(waves, t, "half", late), 0.0), "divide_by_two"),
        "first_divide_by_two_clock": ("output", slew(*pair(waves, t, "xhalf.clock", late), 0.0),
                                      "divide_by_two_clock"),
        "second_divide_by_two": ("output", slew(*pair(edges, t_output, "quarter", settled), 0.0), "divide_by_two"),
        "second_divide_by_two_clock": ("output", slew(*pair(edges, t_output, "xsecond.clock", settled), 0.0),
                                       "divide_by_two_clock"),
        "output_front": ("output", slew(*pair(edges, t_output, "xoutput.stage", settled), 0.0), "output_front"),
        "output_buffer": ("output", slew(t_output, edges["v(clock_out)"], half, "rise"), "output_buffer"),
    }


# the estimate

@dataclass
class Estimate:
    divide: int
    lock: Lock
    loop: object
    frequency: np.ndarray
    timing: dict
    details: dict

    @property
    def carrier(self):
        return self.divide * FREF

    def jitter(self):
        absent = [source for source in SOURCES if source not in self.timing]
        if absent:
            raise NoiseError(f"no estimate for {', '.join(absent)}; no total is given without every source")
        figures = {source: jitter(self.frequency, self.timing[source]) for source in SOURCES}
        missing = [source for source in SOURCES if not np.isfinite(figures[source]) or figures[source] <= 0]
        if missing:
            raise NoiseError(f"no estimate for {', '.join(missing)}; no total is given without every source")
        figures["total"] = float(np.sqrt(sum(figures[source] ** 2 for source in SOURCES)))
        return figures


def shared_runs(locks, distance=SHARE_DISTANCE):
    """{N: the N whose oscillator runs serve it}: lock points in one band within distance of
    each other share one impulse sensitivity run and its frozen-point noise runs."""
    owners = {}
    for divide in sorted(locks):
        lock = locks[divide]
        owner = next((other for other in sorted(set(owners.values()))
                      if locks[other].code == lock.code and abs(locks[other].vtune - lock.vtune) <= distance), divide)
        owners[divide] = owner
    return owners


def oscillator_runs(workspace, lock, name):
    sensitivity = isf_run(workspace, lock, f"{name}_isf")
    return sensitivity, tank_noise(workspace, lock, sensitivity, f"{name}_tank")


def stage_timing(frequency, stages, slews, loop, buffers):
    """Divider and output timing densities from the stage spectra and slews, and each stage's
    (path, slew, rms node noise)."""
    stage_frequency, spectra = stages
    buffer_frequency, buffer_spectra = buffers
    divider, output, table = np.zeros(frequency.size), np.zeros(frequency.size), {}
    for stage, (path, rate_slew, spectrum) in slews.items():
        if spectrum in buffer_spectra:
            grid, density = buffer_frequency, buffer_spectra[spectrum]
        else:
            grid, density = stage_frequency, spectra[spectrum]
        density = density * np.sqrt(INVERTING_STAGES.get(spectrum, 1))
        rate = FREF if path == "divider" else loop.divide * FREF / OUTPUT_DIVIDE
        timing = sampled_timing(frequency, grid, density, rate_slew, rate)
        table[stage] = (path, rate_slew, float(np.sqrt(integrate(grid, density ** 2, (NOISE_START, NOISE_STOP)))))
        if path == "divider":
            divider = divider + reference_timing(frequency, timing, loop)
        else:
            output = output + timing
    return divider, output, table


def estimates(workspace, parameters, divides):
    """{N: Estimate} at the reset pump code. Oscillator runs are shared where shared_runs allows,
    and the stage runs serve every N."""
    locks = {divide: lock_point(parameters, divide) for divide in divides}
    owners = shared_runs(locks)
    oscillators = {owner: oscillator_runs(workspace, locks[owner], f"noise_n{owner}")
                   for owner in sorted(set(owners.values()))}

    first = oscillators[min(oscillators)][0]
    stage_frequency, spectra, measured, edges = stage_spectra(workspace, first)
    frequency = offsets()
    results = {}
    for divide in divides:
        lock, (sensitivity, tank) = locks[divide], oscillators[owners[divide]]
        loop = parameters.loop_for(lock.code, lock.vtune, divide)
        name = f"noise_n{divide}"
        vco = oscillator_phase_noise(sensitivity, tank, lock, frequency)

        pump_frequency, pump_density, duty = pump_noise(workspace, lock, f"{name}_pump")
        pump_density = np.exp(np.interp(np.log(frequency), np.log(pump_frequency), np.log(pump_density)))
        filter_frequency, filter_density = filter_noise(workspace, parameters, lock, f"{name}_filter")
        filter_density = np.exp(np.interp(np.log(frequency), np.log(filter_frequency), np.log(filter_density)))

        slews = stage_slews(sensitivity.waves, edges, measured, workspace.vdd)
        divider, output, stages = stage_timing(frequency, (stage_frequency, spectra), slews, loop,
                                               (tank.frequency, tank.outputs))
        timing = {
            "vco": vco_timing(frequency, vco, loop),
            "pump": pump_timing(frequency, pump_density, loop),
            "filter": tune_timing(frequency, filter_density, loop),
            "divider": divider,
            "output": output,
        }
        details = {"sensitivity": sensitivity, "duty": duty, "stages": stages, "vco_free_running": vco,
                   "bandwidth": loop_model.crossover(loop), "shared_with": owners[divide]}
        results[divide] = Estimate(divide, lock, loop, frequency, timing, details)
    return results


def phase_noise(estimate):
    """(offset, {source and total: dBc/Hz at the oscillator})."""
    curves = {source: phase_noise_dbc(estimate.timing[source], estimate.carrier) for source in SOURCES}
    total = sum(estimate.timing[source] for source in SOURCES)
    curves["total"] = phase_noise_dbc(total, estimate.carrier)
    return estimate.frequency, curves


def free_running_dbc(estimate, offset):
    """The free-running oscillator's L(f) in dBc/Hz at one offset."""
    frequency = estimate.frequency
    if not frequency[0] <= offset <= frequency[-1]:
        raise NoiseError(f"{offset:.3g} Hz is outside the offsets {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(10 * np.log10(np.interp(offset, frequency, estimate.details["vco_free_running"])))


def worse(budgets):
    """N of the larger total among {N: budget}."""
    if not budgets:
        raise NoiseError("no budget to judge")
    totals = {}
    for divide, figures in budgets.items():
        total = figures.get("total") if isinstance(figures, dict) else None
        if total is None or not np.isfinite(total) or total <= 0:
            raise NoiseError(f"the budget at N = {divide} has no total")
        totals[divide] = total
    return max(totals, key=totals.get)


SPECTRA_COLUMNS = ("n", "offset_hz", *(f"{name}_dbc_hz" for name in (*SOURCES, "total")))


def write_spectra(path, estimates, note):
    """Phase noise at the oscillator by source and total, a row an offset and N, under a note line."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(SPECTRA_COLUMNS)
        for divide, result in sorted(estimates.items()):
            frequency, curves = phase_noise(result)
            for index, offset in enumerate(frequency):
                writer.writerow([divide, f"{offset:.6g}"] + [f"{curves[name][index]:.3f}" for name in (*SOURCES, "total")])


def read_spectra(path):
    """(note, {N: (offsets, {source and total: dBc/Hz})}) of a file that write_spectra wrote."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not notes or not rows or tuple(rows[0]) != SPECTRA_COLUMNS:
        raise NoiseError(f"{path}: a note line and the header {','.join(SPECTRA_COLUMNS)} are needed")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(SPECTRA_COLUMNS) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: every row needs {len(SPECTRA_COLUMNS)} finite values")
    spectra = {}
    for divide in np.unique(table[:, 0]):
        rows = table[table[:, 0] == divide]
        if rows.shape[0] < 2 or np.any(np.diff(rows[:, 1]) <= 0):
            raise NoiseError(f"{path}: N = {divide:g} needs two rising offsets at least")
        spectra[int(divide)] = (rows[:, 1], dict(zip((*SOURCES, "total"), rows[:, 2:].T)))
    return notes[0], spectra


def draw(spectra_path, output, divide=max(DIVIDES)):
    """Phase noise by source and total at N, from a phase_noise.csv, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    note, spectra = read_spectra(spectra_path)
    if divide not in spectra:
        raise NoiseError(f"{spectra_path} holds no N = {divide}")
    frequency, curves = spectra[divide]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for source, curve in curves.items():
        axes.semilogx(frequency, curve, linewidth=1.6 if source == "total" else 0.9,
                      color="black" if source == "total" else None, label=source)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-180, min(np.min(curve) for curve in curves.values()) - 5), np.max(curves["total"]) + 10)
    wrapped = "\n".join(textwrap.wrap(note, 90))
    axes.set_title(f"Phase noise by source at {divide * FREF / 1e9:.3f} GHz (N = {divide})\n{wrapped}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m aalis.noise",
                                     description="draw the phase noise of a model bench run by source")
    parser.add_argument("--plot", required=True, metavar="CSV", help="the run's phase_noise.csv")
    parser.add_argument("--output", required=True, metavar="PNG")
    arguments = parser.parse_args()
    try:
        draw(arguments.plot, arguments.output)
    except NoiseError as error:
        sys.exit(f"phase noise plot failed: {error}")


if __name__ == "__main__":
    main()
