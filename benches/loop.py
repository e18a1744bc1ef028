import os
import sys
import threading

import numpy as np

from concurrent.futures import ThreadPoolExecutor

from aalis import band_search, characterise, loop_model, loop_runs, measure, oscillator
from aalis.spice import SimulationError, Workspace, emit

FREF = loop_runs.FREF
PERIOD = 1 / FREF
PHASE_STEP = 1e-9
FB_EDGE_SPAN = 1.386
PRESET_ERROR = 100e-12
START_UP = 15e-9
OSCILLATOR_SETTLED = 6e-9
FREQUENCY_SPAN = 3e-9
CLEAR_LEAD = 0.5e-9
CLEAR_DELAY = 0.4e-9
PRESET_TOLERANCE = 5e6
PRESET_SPAN = 7e6
PRESET_ROUNDS = 2
RETRY_ON = ("timestep too small", "op failed", "gmin stepping failed", "source stepping failed")
CYCLES = 10


def chosen_band(tuning, vdd, divide):
    bands = band_search.Bands(tuning.vtune, tuning.frequency)
    result = band_search.search(bands, vdd, band_search.target(divide))
    if result.cal_fail:
        raise SimulationError(f"the band search fails for N = {divide} at this corner")
    return result.code


def band_curve(workspace, tuning, band):
    """The chosen band at five tuning voltages across the window, adding the points not yet run."""
    voltages = oscillator.window(workspace.vdd, 5)
    known = dict(zip(np.round(tuning.vtune, 6), tuning.at(band)))
    missing = [vtune for vtune in voltages if round(vtune, 6) not in known]
    extra = oscillator.tuning_table(workspace, codes=[band], voltages=missing)
    known.update(zip(np.round(extra.vtune, 6), extra.at(band)))
    return voltages, np.array([known[round(vtune, 6)] for vtune in voltages])


def fitted_oscillator(curve, divide, edge):
    return loop_runs.Oscillator(curve[0], curve[1], divide, edge)


def pump_current_at(parameters, vtune):
    up, down = parameters.icp[characterise.RESET_CODE]
    window = np.linspace(*parameters.window, len(up))
    return float(np.interp(vtune, window, (np.asarray(up) + np.asarray(down)) / 2))


def settling_duration(loop, step):
    """Time for the linear model's error to stay within 2 ps, with a margin, bounded in cycles."""
    times, errors = loop_model.phase_step_response(loop, 2000, step)
    outside = np.flatnonzero(np.abs(errors) > 2e-12)
    settle = times[outside[-1]] if outside.size else 0.0
    return float(np.clip(1.3 * settle + 96 * PERIOD, 2e-6, 8e-6))


def settling_run(workspace, parameters, curve, divide, band, vlock, rise):
    behavioural = fitted_oscillator(curve, divide, edge=rise / FB_EDGE_SPAN)
    loop = loop_model.Loop(pump_current_at(parameters, vlock), behavioural.gain(vlock), divide,
                           parameters.impedance_near(vlock))
    duration = settling_duration(loop, PHASE_STEP)
    def deck(attempt, nodeset):
        return loop_runs.settling_deck(behavioural, parameters.vdd, behavioural.lock_voltage(), band,
                                       PHASE_STEP, duration, attempt=attempt, nodeset=nodeset)
    run_ladder(workspace, "settling", deck, "xbias")
    t, (ref, fb, vtune, _vctrl) = workspace.table("settling.dat")
    edges, errors = loop_runs.cycle_errors(t, ref, fb, parameters.vdd, start=2e-9)
    settled, drift = loop_runs.settled_error(edges, errors)
    if drift > 2e-12:
        raise SimulationError(f"the settling run drifts {drift * 1e12:.1f} ps over its last cycles")

    # the linear model settles to zero, so the run's settled error is taken off before comparing
    relative = edges - edges[0]
    agreement = loop_model.model_error_pct(loop, relative, errors - settled, step=errors[0] - settled)
    return dict(settled=settled, agreement=agreement, duration=duration, first=errors[0],
                t=t, vtune=vtune, edges=edges, errors=errors)


SEEDS = {}
SEED_LOCK = threading.Lock()


def bias_seed(workspace, instance="xpll.xbias"):
    """The bias cell's nodes from its own operating point as a .nodeset line, named under instance.

    Run once a bench run, before any runs side by side, as the oscillator's runs use the same deck."""
    with SEED_LOCK:
        if workspace.directory not in SEEDS:
            SEEDS[workspace.directory] = oscillator.bias_nodeset(workspace)
        return SEEDS[workspace.directory].replace("v(xbias.", f"v({instance}.")


def run_ladder(workspace, name, deck, instance, first=0):
    """Run deck(attempt, nodeset) from attempt first on, trying the next setting while its operating
    point or first step stops; the attempt that ran."""
    attempts = loop_runs.ATTEMPTS
    for attempt in range(first, len(attempts)):
        seed = bias_seed(workspace, instance) if attempts[attempt][1] != "free" else ""
        try:
            workspace.run(name, deck(attempt, seed))
            return attempt
        except SimulationError as error:
            log = workspace.directory / f"{name}.log"
            text = log.read_text(errors="replace").lower() if log.is_file() else ""
            if attempt == len(attempts) - 1 or not any(sign in text for sign in RETRY_ON):
                raise
            kept = workspace.directory / f"{name}_attempt{attempt}.log"
            log.replace(kept)
            workspace.cpu_seconds[f"{name} attempt {attempt}"] = workspace.cpu_seconds.pop(name, 0.0)
            print(f"{name}: {error}; log kept as {kept.name}; trying again with solver, bias nodes "
                  f"and first step share {attempts[attempt + 1]}", file=sys.stderr)


def run_whole_loop(workspace, name, vlock, band, divide, rises, duration, first=0):
    """The whole loop on transistors, by the attempt ladder; the attempt that ran."""
    def deck(attempt, nodeset):
        return loop_runs.transistor_deck(workspace.vdd, vlock, band, divide, rises, duration, name,
                                         attempt=attempt, nodeset=nodeset)
    return run_ladder(workspace, name, deck, "xpll.xbias", first)


def start_up(workspace, band, divide, vlock, name):
    """Loop on transistors with ref silent, long enough for the first fb edge of the settled oscillator.

    Its deck, step and attempt are the transistor run's, so that run repeats it exactly until its
    first ref edge."""
    attempt = run_whole_loop(workspace, name, vlock, band, divide, [], START_UP)
    t, columns = workspace.table(f"{name}.dat")
    up, down = columns[-2:]
    if max(up[0], down[0]) > workspace.vdd / 2:
        raise SimulationError(f"{name}: the detector starts with a pump source on")
    return t, columns, attempt


def first_fb(vdd, t, columns):
    """The first fb edge of the settled oscillator, the oscillator's frequency before it, fb's 20 to
    80% rise time, and the instant at which a ref edge must clear the detector, if one must."""
    fb, tank, up, down = columns[1], columns[2] - columns[3], columns[-2], columns[-1]
    half = vdd / 2
    edges = measure.crossings(t, fb, half, "rise")
    settled = edges[edges >= OSCILLATOR_SETTLED]
    if settled.size == 0:
        raise SimulationError(f"no fb edge between {OSCILLATOR_SETTLED * 1e9:.0f} and {START_UP * 1e9:.0f} ns")
    first = float(settled[0])
    frequency = measure.frequency(t, tank, 0.0, start=first - FREQUENCY_SPAN, stop=first)
    low = measure.crossings(t, fb, 0.2 * vdd, "rise")
    high = measure.crossings(t, fb, 0.8 * vdd, "rise")
    rise = float(high[high > first][0] - low[low < first][-1])

    # counters that power up can pulse fb before the oscillator settles and leave dn set
    before = np.interp(first - CLEAR_LEAD, t, up), np.interp(first - CLEAR_LEAD, t, down)
    if before[0] > half:
        raise SimulationError("the detector holds up before the first settled fb edge")
    clear = None
    if before[1] > half:
        clear = float(edges[edges < OSCILLATOR_SETTLED][-1]) + CLEAR_DELAY
    return first, frequency, rise, clear


def preset(workspace, band, divide, vlock, kvco):
    """vtune at which the free-running oscillator sits within the tolerance of N fref, the first
    settled fb edge there, fb's rise time, the clearing edge if one is needed, and the attempt.

    Three start-up runs side by side span the fitted vtune, and the one nearest N fref is kept as it
    ran, since the counters' power-up can move the first fb edge by whole prescaler cycles from one
    vtune to the next. When none is within the tolerance, a new round is centred on the vtune
    interpolated (or extrapolated) on their frequencies."""
    goal = divide * FREF
    step = PRESET_SPAN / kvco
    for round_ in range(PRESET_ROUNDS):
        voltages = [vlock - step, vlock, vlock + step]
        names = [f"start_up_{round_}_{index}" for index in range(len(voltages))]
        with ThreadPoolExecutor(max_workers=len(voltages)) as pool:
            runs = list(pool.map(lambda job: start_up(workspace, band, divide, *job), zip(voltages, names)))
        found = [first_fb(workspace.vdd, t, columns) for t, columns, _attempt in runs]
        frequencies = np.array([item[1] for item in found])
        for voltage, (first, frequency, _rise, _clear) in zip(voltages, found):
            print(f"start-up run at vtune {voltage:.4f} V: {frequency / 1e6:.2f} MHz before the first "
                  f"fb edge at {first * 1e9:.3f} ns")
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationError("the oscillator's frequency does not rise with vtune in the start-up runs")
        nearest = int(np.argmin(np.abs(frequencies - goal)))
        if abs(frequencies[nearest] - goal) <= PRESET_TOLERANCE:
            first, _frequency, rise, clear = found[nearest]
            return voltages[nearest], first, rise, clear, runs[nearest][2]
        slope = (frequencies[-1] - frequencies[0]) / (voltages[-1] - voltages[0])
        vlock = voltages[nearest] - (frequencies[nearest] - goal) / slope
        step = min(step, PRESET_SPAN / slope)
        if not 0 < vlock < workspace.vdd:
            raise SimulationError(f"N fref needs vtune = {vlock:.2f} V, outside the rails, in band {band}")
    raise SimulationError(f"no start-up run within {PRESET_TOLERANCE / 1e6:.0f} MHz of N fref in "
                          f"{PRESET_ROUNDS} rounds")


def transistor_run(workspace, parameters, divide, band, vlock, first, clear, attempt):
    # ref leads the first settled fb edge, less the ref buffer's delay; one earlier edge clears a
    # detector that the counters' power-up left with dn set
    lead = first - PRESET_ERROR - loop_runs.REF_BUFFER_DELAY
    rises = [lead + cycle * PERIOD for cycle in range(CYCLES + 1)]
    if clear is not None:
        rises.insert(0, clear)
    duration = first + (CYCLES + 0.6) * PERIOD
    ran = run_whole_loop(workspace, "transistor", vlock, band, divide, rises, duration, first=attempt)
    if ran != attempt:
        print(f"transistor run: its operating point needed attempt {ran}, the start-up run's was {attempt}",
              file=sys.stderr)
    t, (ref, fb, tank_p, tank_n, vtune, vctrl, zero, current_vcc, current_vdd, current_div, up, down) = \
        workspace.table("transistor.dat")
    if max(up[0], down[0]) > parameters.vdd / 2:
        raise SimulationError("the transistor run starts with a pump source on")
    edges, errors = measure.phase_errors(t, ref, fb, parameters.vdd / 2, start=first - PERIOD / 2)
    if edges.size < CYCLES + 1:
        raise SimulationError(f"the transistor run gives {edges.size} fb edges, {CYCLES + 1} needed")
    edges, errors = edges[:CYCLES + 1], errors[:CYCLES + 1]

    tank = tank_p - tank_n
    counts = loop_runs.tank_counts(t, tank, edges)
    count_error = int(np.max(np.abs(counts - divide)))

    # pump's effect on the phase, less the drift of the oscillator as it ran before the first pulse
    free_running = measure.frequency(t, tank, 0.0, start=lead - FREQUENCY_SPAN, stop=lead)
    if abs(free_running - divide * FREF) > PRESET_TOLERANCE:
        raise SimulationError(f"the transistor run starts {(free_running - divide * FREF) / 1e6:.1f} MHz "
                              f"from N fref, more than {PRESET_TOLERANCE / 1e6:.0f} MHz: it is not in lock")
    drift = divide / free_running - PERIOD
    correction_phase = (errors[-1] - errors[0]) - CYCLES * drift
    quiet = 2e-9
    charge = loop_runs.net_charge(t, zero, edges[0] - quiet, edges[-1] - quiet,
                                  parameters.total_capacitance())
    right = np.sign(errors[0])
    correction = 1 if (np.sign(charge) == right and np.sign(correction_phase) == -right) else -1

    inside = (t >= edges[0]) & (t <= edges[-1])
    supply = current_vcc * workspace.vcc + (current_vdd + current_div) * workspace.vdd
    power = -np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return dict(count_error=count_error, counts=counts, correction=correction, charge=charge,
                correction_phase=correction_phase, drift=drift, first=errors[0], last=errors[-1],
                power=power, cleared=clear is not None)


def main():
    divide = int(os.environ.get("AALIS_N", "32"))
    workspace = Workspace()
    tuning = oscillator.tuning_table(workspace, voltages=oscillator.window(workspace.vdd, 3), workers=3)
    band = chosen_band(tuning, workspace.vdd, divide)
    curve = band_curve(workspace, tuning, band)
    fitted = fitted_oscillator(curve, divide, edge=0.0)

    bias_seed(workspace)

    # the pump, filter and vtune node are measured while the start-up runs find the preset
    with ThreadPoolExecutor(max_workers=2) as pool:
        rest = pool.submit(characterise.measure_rest, workspace, tuning)
        presets = pool.submit(preset, workspace, band, divide, fitted.lock_voltage(),
                              fitted.gain(fitted.lock_voltage()))
        parameters, (vlock, first, rise, clear, attempt) = rest.result(), presets.result()
    print(f"preset: band {band}, vtune {vlock:.4f} V, first fb edge at {first * 1e9:.3f} ns, "
          f"fb rise {rise * 1e12:.0f} ps, attempt {attempt}")

    # the two runs share nothing, so they run side by side; each reports what it can
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {"transistor": pool.submit(transistor_run, workspace, parameters, divide, band, vlock, first,
                                          clear, attempt),
                "settling": pool.submit(settling_run, workspace, parameters, curve, divide, band, vlock, rise)}
        failures = {}
        for key, job in jobs.items():
            try:
                job.result()
            except (SimulationError, measure.MeasurementError) as error:
                failures[key] = error

    if "transistor" not in failures:
        transistor = jobs["transistor"].result()
        emit("transistor_count_error", transistor["count_error"])
        emit("transistor_correction", transistor["correction"])
        emit("power_mw", transistor["power"] * 1e3)
        emit("transistor_charge_fc", transistor["charge"] * 1e15)
        emit("transistor_phase_change_ps", transistor["correction_phase"] * 1e12)
        print(f"transistor run: errors {transistor['first'] * 1e12:.1f} to {transistor['last'] * 1e12:.1f} ps, "
              f"free-running drift {transistor['drift'] * 1e12:.2f} ps a cycle, "
              f"counts {transistor['counts'].tolist()}, detector cleared after power-up: {transistor['cleared']}")
    if "settling" not in failures:
        settling = jobs["settling"].result()
        emit("settling_error_ps", abs(settling["settled"]) * 1e12)
        emit("model_error_pct", settling["agreement"])
        print(f"settling run: {settling['duration'] * 1e6:.2f} us from a first error of "
              f"{settling['first'] * 1e12:.1f} ps")
        np.savetxt(workspace.directory / "settling_errors.csv",
                   np.column_stack([settling["edges"], settling["errors"]]), delimiter=",",
                   header="fb_edge_s,phase_error_s", comments="")

    seconds = workspace.cpu_seconds
    groups = {"settling": ("settling",), "transistor": ("transistor",), "start_up": ("start_up",)}
    spent = {group: sum(value for key, value in seconds.items() if key.startswith(prefixes))
             for group, prefixes in groups.items()}
    emit("settling_cpu_s", spent["settling"])
    emit("transistor_cpu_s", spent["transistor"])
    emit("start_up_cpu_s", spent["start_up"])
    emit("blocks_cpu_s", sum(seconds.values()) - sum(spent.values()))
    for key, error in failures.items():
        print(f"{key} run failed: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
