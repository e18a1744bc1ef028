import os
import sys
import time
from dataclasses import dataclass

import numpy as np

from aalis import band_search, characterise, loop_model, loop_runs, measure, oscillator, pump
from aalis.spice import SimulationError, Workspace, emit

FREF = loop_runs.FREF
PERIOD = 1 / FREF
CYCLES = 10
PHASE_STEP = 1e-9
PRESET_ERROR = 100e-12
FB_EDGE_SPAN = 1.386

# transistor run and its start-up; at tt a 2 ps step gave the same count and sign as 1 ps, and
# corrections within 3% once the free-running drift was taken off (failure note on the loop
# bench's CPU time)
STEP = 2e-12
START_UP = 15e-9
FREQUENCY_SPAN = 2e-9
STEADY = 1e6
IN_LOCK = 5e6
REPEAT = 20e-12
CLEARED_MARGIN = 1e-9
# fb is high for 2 to 5 ns of each period, so an fb edge a period after another is waited for
# from 1.5 ns before it, when fb is low again
FB_HIGH_MAX = 1.5e-9
# a start-up run may be made with a clearing ref edge, with the counters powered late, and again
# at a corrected vtune
RUNS = 6

# the whole loop's runs hold the bias cell first: with the extracted prescaler at ss its seeded
# operating point failed (about 120 CPU-seconds) where the held one served
HELD = 1
WHOLE_ORDER = (HELD, *(attempt for attempt in range(len(loop_runs.ATTEMPTS)) if attempt != HELD))
END_MARGIN = 0.5e-9
REFERENCE_RISE = 1e-9


@dataclass
class LoopParameters:
    """Pump current and filter impedance at the lock voltage, at this corner."""

    vdd: float
    icp: float
    impedance: loop_model.MeasuredImpedance

    def total_capacitance(self):
        """Capacitance the filter shows at the lowest measured frequency, C1 + C2 + C3."""
        frequency = self.impedance.span[0]
        return float(1 / (2 * np.pi * frequency * abs(self.impedance.impedance(frequency))))


def band_frequency(workspace, code, vtune):
    """One oscillator run as the oscillator bench makes it, its frequency in Hz."""
    return oscillator.run_points(workspace, [(code, vtune)], workers=1)[0]["frequency"]


def chosen_band(workspace, divide):
    """The band that band search keeps, and its frequency at vdd / 2, running only the bands it reads."""
    park = workspace.vdd / 2
    bands = loop_runs.ParkedBands(lambda code: band_frequency(workspace, code, park), workspace.vdd)
    result = band_search.search(bands, workspace.vdd, band_search.target(divide))
    if result.cal_fail:
        raise SimulationError(f"the band search fails for N = {divide} at this corner")
    print(f"band search: counts {[count for _code, count in result.steps]} on bands "
          f"{[code for code, _count in result.steps]}, band {result.code} kept")
    return result.code, bands.frequency[result.code]


def band_curve(workspace, band, park):
    """The chosen band at five tuning voltages across the window, vdd / 2 already run."""
    voltages = oscillator.window(workspace.vdd, 5)
    others = [vtune for vtune in voltages if abs(vtune - workspace.vdd / 2) > 1e-9]
    runs = {vtune: band_frequency(workspace, band, vtune) for vtune in others}
    frequencies = np.array([runs.get(vtune, park) for vtune in voltages])
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"band {band}'s frequency does not rise with vtune: "
                              f"{np.round(frequencies / 1e6, 1).tolist()} MHz")
    return voltages, frequencies


def reference_delay(workspace, step):
    """Delay of the reference buffer into the detector at this corner, at the transistor run's step."""
    duration = REFERENCE_RISE + 1e-9
    workspace.run("reference_delay", loop_runs.reference_delay_deck(workspace.vdd, REFERENCE_RISE, duration, step))
    t, (ref,) = workspace.table("reference_delay.dat", stop=duration)
    return loop_runs.reference_delay(t, ref, workspace.vdd, REFERENCE_RISE)


def loop_parameters(workspace, vlock):
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, code=characterise.RESET_CODE, vco_load=True)
    up, down = pump.pump_currents(workspace, fixture, [vlock])
    impedance = characterise.filter_impedances(workspace, [vlock])[vlock]
    return LoopParameters(workspace.vdd, float(up[0] + down[0]) / 2, impedance)


def held_nodes(workspace, band, vtune):
    """The bias cell's and the oscillator's nodes and the nets between them and their loads, from the
    vco bench's operating point at the run's band and vtune, named inside the pll instance.

    With the 16-band oscillator the whole loop found no operating point at ss with only the bias
    cell held (held, seeded or free, klu or sparse), and it did with these nodes held."""
    seeds = oscillator.bench_operating_point(workspace, band, vtune)
    nets = loop_runs.oscillator_nets()
    held = {f"xpll.{name}": value for name, value in seeds.items()
            if name.startswith(("xbias.", "xvco.")) or name in nets}
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(held.items()))


def run_whole_loop(workspace, name, vtune, band, divide, rises, duration, step, first=0, seed="", pause_after=None,
                   counters_on=loop_runs.COUNTERS_ON):
    """The whole loop on transistors, from place first of WHOLE_ORDER on; the place that ran.

    With seed, a .nodeset line of the same circuit's operating point, the run first tries place
    first with every other node seeded from that line, and returns None when that served."""
    nodeset = held_nodes(workspace, band, vtune)
    ladder = ([(WHOLE_ORDER[first], seed)] if seed else []) + [(WHOLE_ORDER[place], "")
                                                                for place in range(first, len(WHOLE_ORDER))]

    def decks(index):
        if index >= len(ladder):
            return None
        attempt, whole = ladder[index]
        return loop_runs.transistor_deck(workspace.vdd, vtune, band, divide, rises, duration, name, step=step,
                                         attempt=attempt, nodeset=nodeset, code=characterise.RESET_CODE,
                                         pause_after=pause_after, whole=whole, counters_on=counters_on)

    _figures, index = workspace.run_retrying(name, decks, pause=pause_after is not None)
    if seed and index == 0:
        return None
    return first + index - (1 if seed else 0)


def start_up_seed(workspace, name):
    """The start-up run's operating point as a .nodeset line for the transistor run, which repeats it."""
    netlists = [workspace.netlist.read_text(), loop_runs.PLL.read_text()]
    return loop_runs.whole_nodeset((workspace.directory / f"{name}.log").read_text(errors="replace"), netlists,
                                   (workspace.directory / f"{name}.sp").read_text())


def start_up(workspace, band, divide, fitted, step, delay):
    """vtune, reading, clearing ref edges, attempt and name of the start-up run that the transistor run repeats.

    ref is silent, so the first fb edge sets dn. When that edge comes before the oscillator has
    settled, the run is made again with a ref edge that meets it at the detector and clears it.
    When the free-running frequency is more than IN_LOCK from N fref, the run is made again once
    at a vtune corrected on the band's gain, without the clearing edge, because the counters'
    power-up moves with vtune. A run made again starts from the attempt that served the run before."""
    goal = divide * FREF
    vtune = fitted.lock_voltage()
    clears, cleared, corrected, attempt = [], (), False, 0
    counters_on = loop_runs.COUNTERS_ON
    for run in range(RUNS):
        name = f"start_up_{run}"
        # the run pauses at the fb edge it needs: the first, or the one after an early edge, which
        # comes a reference period on and may fall past START_UP
        if not cleared:
            duration, pause_after = START_UP, 0.0
        else:
            duration = max(START_UP, cleared[-1] + PERIOD + CLEARED_MARGIN)
            pause_after = cleared[-1] + PERIOD - FB_HIGH_MAX
        attempt = run_whole_loop(workspace, name, vtune, band, divide, clears, duration, step, first=attempt,
                                 pause_after=pause_after, counters_on=counters_on)
        t, columns = workspace.table(f"{name}.dat")
        loop_runs.paused_at_fb(t, columns[1], workspace.vdd, duration)
        reading = loop_runs.read_start_up(t, columns[1], columns[2] - columns[3], columns[-2], columns[-1],
                                          workspace.vdd, FREQUENCY_SPAN, STEADY, cleared, REPEAT)
        if reading.early is not None and not cleared:
            print(f"{name} at vtune {vtune:.4f} V: fb rose at {reading.early * 1e9:.3f} ns before the "
                  "oscillator settled and set dn; run again with a ref edge that clears it")
            clears, cleared = [reading.early - delay], (reading.early,)
            continue
        if reading.early is not None:
            # a second short count from the counters' power-up comes too soon for another ref edge
            if counters_on != loop_runs.COUNTERS_ON:
                raise SimulationError(f"the oscillator is not steady before the fb edge at {reading.early * 1e9:.3f} "
                                      "ns, after the clearing ref edge and with the counters powered late")
            print(f"{name} at vtune {vtune:.4f} V: fb rose again at {reading.early * 1e9:.3f} ns before the "
                  "oscillator settled; run again with the counters powered from then")
            counters_on, clears, cleared = reading.early, [], ()
            continue
        offset = reading.frequency - goal
        print(f"{name} at vtune {vtune:.4f} V: {reading.frequency / 1e6:.2f} MHz over the "
              f"{FREQUENCY_SPAN * 1e9:.0f} ns before the first settled fb edge at {reading.first * 1e9:.3f} ns")
        if abs(offset) <= IN_LOCK:
            return vtune, reading, clears, attempt, name, counters_on
        if corrected:
            break
        vtune -= offset / fitted.gain(vtune)
        clears, cleared, corrected = [], (), True
        if not 0 < vtune < workspace.vdd:
            raise SimulationError(f"N fref needs vtune = {vtune:.2f} V in band {band}, outside the rails")
    raise SimulationError(f"no start-up run within {IN_LOCK / 1e6:.0f} MHz of N fref")


def transistor_run(workspace, parameters, divide, band, vtune, start, clears, attempt, step, delay, seed="",
                   counters_on=loop_runs.COUNTERS_ON):
    # ref's source edge leads the first settled fb edge by the preset error and the buffer's delay
    lead = start.first - PRESET_ERROR - delay
    rises = clears + [lead + cycle * PERIOD for cycle in range(CYCLES + 1)]
    duration = start.first + CYCLES * PERIOD + END_MARGIN
    ran = run_whole_loop(workspace, "transistor", vtune, band, divide, rises, duration, step, first=attempt,
                         seed=seed, counters_on=counters_on)
    if ran is not None:
        print(f"transistor run: the start-up run's operating point did not serve; attempt {WHOLE_ORDER[ran]} ran, "
              f"the start-up run's was {WHOLE_ORDER[attempt]}", file=sys.stderr)
    t, (ref, fb, tank_p, tank_n, vtune_wave, vctrl, zero, current_vcc, current_vdd, current_div, up, down) = \
        workspace.table("transistor.dat", stop=duration)
    if max(up[0], down[0]) > parameters.vdd / 2:
        raise SimulationError("the transistor run starts with a pump source on")
    edges, errors = measure.phase_errors(t, ref, fb, parameters.vdd / 2, start=start.first - PERIOD / 2)
    if edges.size < CYCLES + 1:
        raise SimulationError(f"the transistor run gives {edges.size} fb edges, {CYCLES + 1} needed")
    edges, errors = edges[:CYCLES + 1], errors[:CYCLES + 1]
    if abs(edges[0] - start.first) > REPEAT:
        raise SimulationError(f"the transistor run's first fb edge came at {edges[0] * 1e9:.3f} ns, not at "
                              f"{start.first * 1e9:.3f} ns as in its start-up run")

    tank = tank_p - tank_n
    counts = loop_runs.tank_counts(t, tank, edges)
    count_error = int(np.max(np.abs(counts - divide)))

    # pump's effect on the phase, less the drift of the oscillator as it ran before the first pulse
    free_running = measure.frequency(t, tank, 0.0, start=lead - FREQUENCY_SPAN, stop=lead)
    if abs(free_running - divide * FREF) > IN_LOCK:
        raise SimulationError(f"the transistor run starts {(free_running - divide * FREF) / 1e6:.1f} MHz "
                              f"from N fref, more than {IN_LOCK / 1e6:.0f} MHz: it is not in lock")
    drift = divide / free_running - PERIOD
    correction_phase = (errors[-1] - errors[0]) - CYCLES * drift
    quiet = 2e-9
    charge = loop_runs.net_charge(t, zero, edges[0] - quiet, edges[-1] - quiet, parameters.total_capacitance())
    right = np.sign(errors[0])
    correction = 1 if (np.sign(charge) == right and np.sign(correction_phase) == -right) else -1

    inside = (t >= edges[0]) & (t <= edges[-1])
    supply = current_vcc * workspace.vcc + (current_vdd + current_div) * workspace.vdd
    power = -np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return dict(count_error=count_error, counts=counts, correction=correction, charge=charge,
                correction_phase=correction_phase, drift=drift, first=errors[0], last=errors[-1],
                power=power)


def settling_duration(loop, step):
    """Time for the linear model's error to stay within 2 ps, with a margin, bounded in cycles."""
    times, errors = loop_model.phase_step_response(loop, 2000, step)
    outside = np.flatnonzero(np.abs(errors) > 2e-12)
    settle = times[outside[-1]] if outside.size else 0.0
    return float(np.clip(1.3 * settle + 96 * PERIOD, 2e-6, 8e-6))


def settling_run(workspace, parameters, behavioural, band):
    vlock = behavioural.lock_voltage()
    loop = loop_model.Loop(parameters.icp, behavioural.gain(vlock), behavioural.divide, parameters.impedance)
    duration = settling_duration(loop, PHASE_STEP)
    nodeset = oscillator.bias_nodeset(workspace)

    def decks(attempt):
        if attempt >= len(loop_runs.ATTEMPTS):
            return None
        return loop_runs.settling_deck(behavioural, parameters.vdd, vlock, band, PHASE_STEP, duration,
                                       attempt=attempt, nodeset=nodeset, code=characterise.RESET_CODE)

    workspace.run_retrying("settling", decks)
    t, (ref, fb, vtune, _vctrl) = workspace.table("settling.dat", stop=duration)
    edges, errors = loop_runs.cycle_errors(t, ref, fb, parameters.vdd, start=2e-9)
    settled, drift = loop_runs.settled_error(edges, errors)
    if drift > 2e-12:
        raise SimulationError(f"the settling run drifts {drift * 1e12:.1f} ps over its last cycles")

    # the linear model settles to zero, so the run's settled error is taken off before comparing
    relative = edges - edges[0]
    agreement = loop_model.model_error_pct(loop, relative, errors - settled, step=errors[0] - settled)
    return dict(settled=settled, agreement=agreement, duration=duration, first=errors[0],
                t=t, vtune=vtune, edges=edges, errors=errors)


def cpu_groups(seconds):
    """CPU seconds of the settling run, the transistor run, the start-up runs and the block runs."""
    groups = {"settling": ("settling",), "transistor": ("transistor",), "start_up": ("start_up",)}
    spent = {group: sum(value for key, value in seconds.items() if key.startswith(prefixes))
             for group, prefixes in groups.items()}
    spent["blocks"] = sum(seconds.values()) - sum(spent.values())
    return spent


def main():
    began = time.monotonic()
    divide = int(os.environ.get("AALIS_N", "32"))
    step = float(os.environ.get("AALIS_STEP_PS", STEP * 1e12)) * 1e-12
    workspace = Workspace()
    oscillator.bias_nodeset(workspace)

    delay = reference_delay(workspace, step)
    band, park = chosen_band(workspace, divide)
    voltages, frequencies = band_curve(workspace, band, park)
    print(f"band {band}: {np.round(frequencies / 1e6, 1).tolist()} MHz at {np.round(voltages, 3).tolist()} V "
          f"({oscillator.MAX_STEP * 1e12:.0f} ps step); reference buffer delay {delay * 1e12:.1f} ps")

    # the band runs read the tank slow by their step, so each run takes the curve at its own step
    at_step = loop_runs.Oscillator(voltages, loop_runs.step_corrected(frequencies, step, oscillator.MAX_STEP),
                                   divide)
    free = loop_runs.step_corrected(frequencies, 0.0, oscillator.MAX_STEP)
    vlock = loop_runs.Oscillator(voltages, free, divide).lock_voltage()

    parameters = loop_parameters(workspace, vlock)
    vstart, start, clears, attempt, started, counters_on = start_up(workspace, band, divide, at_step, step, delay)
    seed = start_up_seed(workspace, started)
    behavioural = loop_runs.Oscillator(voltages, free, divide, edge=start.rise / FB_EDGE_SPAN)
    print(f"start: band {band}, vtune {vstart:.4f} V, first fb edge at {start.first * 1e9:.3f} ns, "
          f"fb rise {start.rise * 1e12:.0f} ps, attempt {WHOLE_ORDER[attempt]}, step {step * 1e12:g} ps, "
          f"counters powered at {counters_on * 1e9:.3f} ns; "
          f"pump {parameters.icp * 1e6:.1f} uA at {vlock:.4f} V")

    # each run reports what it can when the other fails
    runs = {"transistor": lambda: transistor_run(workspace, parameters, divide, band, vstart, start, clears,
                                                 attempt, step, delay, seed, counters_on),
            "settling": lambda: settling_run(workspace, parameters, behavioural, band)}
    results, failures = {}, {}
    for key, run in runs.items():
        try:
            results[key] = run()
        except (SimulationError, measure.MeasurementError, loop_model.ModelError) as error:
            failures[key] = error

    emit("reference_delay_ps", delay * 1e12)
    emit("start_up_offset_mhz", (start.frequency - divide * FREF) / 1e6)
    emit("transistor_step_ps", step * 1e12)
    if "transistor" not in failures:
        transistor = results["transistor"]
        emit("transistor_count_error", transistor["count_error"])
        emit("transistor_correction", transistor["correction"])
        emit("power_mw", transistor["power"] * 1e3)
        emit("transistor_charge_fc", transistor["charge"] * 1e15)
        emit("transistor_phase_change_ps", transistor["correction_phase"] * 1e12)
        emit("transistor_drift_ps", transistor["drift"] * 1e12)
        emit("transistor_first_error_ps", transistor["first"] * 1e12)
        emit("transistor_last_error_ps", transistor["last"] * 1e12)
        print(f"transistor run: counts {transistor['counts'].tolist()}, detector cleared after power-up: "
              f"{bool(clears)}")
    if "settling" not in failures:
        settling = results["settling"]
        emit("settling_error_ps", abs(settling["settled"]) * 1e12)
        emit("model_error_pct", settling["agreement"])
        print(f"settling run: {settling['duration'] * 1e6:.2f} us from a first error of "
              f"{settling['first'] * 1e12:.1f} ps")
        np.savetxt(workspace.directory / "settling_errors.csv",
                   np.column_stack([settling["edges"], settling["errors"]]), delimiter=",",
                   header="fb_edge_s,phase_error_s", comments="")

    for name, seconds in sorted(workspace.cpu_seconds.items()):
        print(f"cpu {name}: {seconds:.1f} s")
    for group, seconds in cpu_groups(workspace.cpu_seconds).items():
        emit(f"{group}_cpu_s", seconds)
    emit("wall_s", time.monotonic() - began)
    for key, error in failures.items():
        print(f"{key} run failed: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
