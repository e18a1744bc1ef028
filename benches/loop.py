import os
import sys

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
START_UP_STEP = 2e-12
OSCILLATOR_SETTLED = 6e-9
FREQUENCY_SPAN = 3e-9
CLEAR_LEAD = 0.5e-9
CLEAR_DELAY = 0.4e-9
PRESET_TOLERANCE = 5e6
PRESETS = 3
CYCLES = 10


def chosen_band(parameters, divide):
    result = band_search.search(parameters.bands(), parameters.vdd, band_search.target(divide))
    if result.cal_fail:
        raise SimulationError(f"the band search fails for N = {divide} at this corner")
    return result.code


def band_curve(workspace, parameters, band):
    """The chosen band at five tuning voltages across the window, adding the points not yet run."""
    voltages = oscillator.window(parameters.vdd, 5)
    known = dict(zip(np.round(parameters.tuning.vtune, 6), parameters.tuning.at(band)))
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
    workspace.run("settling", loop_runs.settling_deck(behavioural, parameters.vdd, behavioural.lock_voltage(),
                                                      band, PHASE_STEP, duration))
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


def start_up(workspace, parameters, band, divide, vlock, name):
    """Loop on transistors with ref silent, long enough for the first fb edge of the settled oscillator."""
    workspace.run(name, loop_runs.transistor_deck(parameters.vdd, vlock, band, divide, [], START_UP, name,
                                                  step=START_UP_STEP))
    t, columns = workspace.table(f"{name}.dat")
    up, down = columns[-2:]
    if max(up[0], down[0]) > parameters.vdd / 2:
        raise SimulationError(f"{name}: the detector starts with a pump source on")
    return t, columns


def first_fb(parameters, t, columns):
    """The first fb edge of the settled oscillator, the oscillator's frequency before it, fb's 20 to
    80% rise time, and the instant at which a ref edge must clear the detector, if one must."""
    fb, tank, up, down = columns[1], columns[2] - columns[3], columns[-2], columns[-1]
    half = parameters.vdd / 2
    edges = measure.crossings(t, fb, half, "rise")
    settled = edges[edges >= OSCILLATOR_SETTLED]
    if settled.size == 0:
        raise SimulationError(f"no fb edge between {OSCILLATOR_SETTLED * 1e9:.0f} and {START_UP * 1e9:.0f} ns")
    first = float(settled[0])
    frequency = measure.frequency(t, tank, 0.0, start=first - FREQUENCY_SPAN)
    low = measure.crossings(t, fb, 0.2 * parameters.vdd, "rise")
    high = measure.crossings(t, fb, 0.8 * parameters.vdd, "rise")
    rise = float(high[high > first][0] - low[low < first][-1])

    # counters that power up can pulse fb before the oscillator settles and leave dn set
    before = np.interp(first - CLEAR_LEAD, t, up), np.interp(first - CLEAR_LEAD, t, down)
    if before[0] > half:
        raise SimulationError("the detector holds up before the first settled fb edge")
    clear = None
    if before[1] > half:
        clear = float(edges[edges < OSCILLATOR_SETTLED][-1]) + CLEAR_DELAY
    return first, frequency, rise, clear


def preset(workspace, parameters, band, divide, vlock, kvco):
    """vtune at which the free-running oscillator sits at N fref, and its first settled fb edge there."""
    for attempt in range(PRESETS):
        t, columns = start_up(workspace, parameters, band, divide, vlock, f"start_up_{attempt}")
        first, frequency, rise, clear = first_fb(parameters, t, columns)
        offset = frequency - divide * FREF
        if abs(offset) <= PRESET_TOLERANCE:
            return vlock, first, rise, clear
        vlock -= offset / kvco
    raise SimulationError(f"the oscillator is {offset / 1e6:.1f} MHz off after {PRESETS} presets")


def transistor_run(workspace, parameters, divide, band, vlock, first, clear):
    # ref leads the first settled fb edge, less the ref buffer's delay; one earlier edge clears a
    # detector that the counters' power-up left with dn set
    lead = first - PRESET_ERROR - loop_runs.REF_BUFFER_DELAY
    rises = [lead + cycle * PERIOD for cycle in range(CYCLES + 1)]
    if clear is not None:
        rises.insert(0, clear)
    duration = first + (CYCLES + 0.6) * PERIOD
    workspace.run("transistor", loop_runs.transistor_deck(parameters.vdd, vlock, band, divide, rises,
                                                          duration, "transistor"))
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
    free_running = measure.frequency(t, tank, 0.0, start=lead - FREQUENCY_SPAN)
    drift = divide / free_running - PERIOD
    correction_phase = (errors[-1] - errors[0]) - CYCLES * drift
    quiet = 2e-9
    charge = loop_runs.net_charge(t, zero, edges[0] - quiet, edges[-1] - quiet,
                                  parameters.total_capacitance())
    right = np.sign(errors[0])
    correction = 1 if (np.sign(charge) == right and np.sign(correction_phase) == -right) else -1

    inside = (t >= edges[0]) & (t <= edges[-1])
    supply = current_vcc * parameters.vcc + (current_vdd + current_div) * parameters.vdd
    power = -np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return dict(count_error=count_error, counts=counts, correction=correction, charge=charge,
                correction_phase=correction_phase, drift=drift, first=errors[0], last=errors[-1],
                power=power, cleared=clear is not None)


def main():
    divide = int(os.environ.get("AALIS_N", "32"))
    workspace = Workspace()
    parameters = characterise.measure(workspace, points=3)
    band = chosen_band(parameters, divide)
    curve = band_curve(workspace, parameters, band)
    fitted = fitted_oscillator(curve, divide, edge=0.0)
    vlock, first, rise, clear = preset(workspace, parameters, band, divide, fitted.lock_voltage(),
                                       fitted.gain(fitted.lock_voltage()))
    print(f"preset: band {band}, vtune {vlock:.4f} V, first fb edge at {first * 1e9:.3f} ns, "
          f"fb rise {rise * 1e12:.0f} ps")

    # the two runs share nothing, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling_job = pool.submit(settling_run, workspace, parameters, curve, divide, band, vlock, rise)
        transistor_job = pool.submit(transistor_run, workspace, parameters, divide, band, vlock, first, clear)
        settling, transistor = settling_job.result(), transistor_job.result()

    emit("settling_error_ps", abs(settling["settled"]) * 1e12)
    emit("model_error_pct", settling["agreement"])
    print(f"settling run: {settling['duration'] * 1e6:.2f} us from a first error of "
          f"{settling['first'] * 1e12:.1f} ps")
    np.savetxt(workspace.directory / "settling_errors.csv",
               np.column_stack([settling["edges"], settling["errors"]]), delimiter=",",
               header="fb_edge_s,phase_error_s", comments="")

    emit("transistor_count_error", transistor["count_error"])
    emit("transistor_correction", transistor["correction"])
    emit("power_mw", transistor["power"] * 1e3)
    emit("transistor_charge_fc", transistor["charge"] * 1e15)
    emit("transistor_phase_change_ps", transistor["correction_phase"] * 1e12)
    print(f"transistor run: errors {transistor['first'] * 1e12:.1f} to {transistor['last'] * 1e12:.1f} ps, "
          f"free-running drift {transistor['drift'] * 1e12:.2f} ps a cycle, counts {transistor['counts'].tolist()}, "
          f"detector cleared after power-up: {transistor['cleared']}")

    seconds = workspace.cpu_seconds
    transistor_runs = ["transistor"] + [key for key in seconds if key.startswith("start_up")]
    emit("settling_cpu_s", seconds["settling"])
    emit("transistor_cpu_s", sum(seconds[key] for key in transistor_runs))
    emit("blocks_cpu_s", sum(value for key, value in seconds.items()
                             if key != "settling" and key not in transistor_runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
