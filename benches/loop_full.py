import argparse
import datetime
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from aalis import loop_model, loop_runs, measure, oscillator
from aalis.spice import SimulationError, Workspace, emit
from benches import loop

FREF = loop_runs.FREF
PERIOD = 1 / FREF
LEAST_CYCLES = 40
SETTLED = 2e-12


def full_run(workspace, parameters, divide, band, vtune, start, clears, attempt, step, delay, seed, cycles):
    """The whole loop on transistors for cycles reference periods after the settling run's 1 ns step."""
    lead = start.first - loop.PHASE_STEP - delay
    rises = clears + [lead + cycle * PERIOD for cycle in range(cycles + 1)]
    duration = start.first + cycles * PERIOD + loop.END_MARGIN
    ran = loop.run_whole_loop(workspace, "loop_full", vtune, band, divide, rises, duration, step, first=attempt,
                              seed=seed)
    if ran is not None:
        print(f"loop_full run: the start-up run's operating point did not serve; attempt "
              f"{loop.WHOLE_ORDER[ran]} ran", file=sys.stderr)
    t, (ref, fb, tank_p, tank_n, *_rest) = workspace.table("loop_full.dat", stop=duration)
    edges, errors = measure.phase_errors(t, ref, fb, parameters.vdd / 2, start=start.first - PERIOD / 2)
    if edges.size < cycles + 1:
        raise SimulationError(f"the loop_full run gives {edges.size} fb edges, {cycles + 1} needed")
    edges, errors = edges[:cycles + 1], errors[:cycles + 1]
    counts = loop_runs.tank_counts(t, tank_p - tank_n, edges)
    return duration, edges, errors, counts


def model_settling(loop_, first_error):
    """The linear model's time to stay within SETTLED of its final error after the same step."""
    times, errors = loop_model.phase_step_response(loop_, 4000, first_error)
    outside = np.flatnonzero(np.abs(errors) > SETTLED)
    return float(times[outside[-1] + 1]) if outside.size else 0.0


def main():
    began = time.monotonic()
    divide = int(os.environ.get("AALIS_N", "32"))
    cycles = int(os.environ.get("AALIS_CYCLES", LEAST_CYCLES))
    if cycles < LEAST_CYCLES:
        raise SimulationError(f"AALIS_CYCLES = {cycles}: the whole loop runs for at least {LEAST_CYCLES} cycles")
    step = float(os.environ.get("AALIS_STEP_PS", loop.STEP * 1e12)) * 1e-12
    workspace = Workspace()
    oscillator.bias_nodeset(workspace)

    # preset as the loop bench makes it: band search's band, its curve, and one start-up run
    delay = loop.reference_delay(workspace, step)
    band, park = loop.chosen_band(workspace, divide)
    voltages, frequencies = loop.band_curve(workspace, band, park)
    at_step = loop_runs.Oscillator(voltages, loop_runs.step_corrected(frequencies, step, oscillator.MAX_STEP),
                                   divide)
    free = loop_runs.Oscillator(voltages, loop_runs.step_corrected(frequencies, 0.0, oscillator.MAX_STEP), divide)
    vlock = free.lock_voltage()
    parameters = loop.loop_parameters(workspace, vlock)
    vstart, start, clears, attempt, started = loop.start_up(workspace, band, divide, at_step, step, delay)
    seed = loop.start_up_seed(workspace, started)
    print(f"start: band {band}, vtune {vstart:.4f} V, first fb edge at {start.first * 1e9:.3f} ns, "
          f"{(start.frequency - divide * FREF) / 1e6:+.2f} MHz from N fref, step {step * 1e12:g} ps")

    duration, edges, errors, counts = full_run(workspace, parameters, divide, band, vstart, start, clears, attempt,
                                               step, delay, seed, cycles)
    cpu = workspace.cpu_seconds["loop_full"]
    per_us = cpu / (duration * 1e6)

    # the model at this corner after the same first error, for its settling time and its errors
    loop_ = loop_model.Loop(parameters.icp, free.gain(vlock), divide, parameters.impedance)
    relative = edges - edges[0]
    settle = model_settling(loop_, errors[0])
    model = loop_model.phase_error(loop_, relative, errors[0])
    projected = per_us * (start.first + settle) * 1e6

    record = {
        "corner": workspace.corner, "divide": divide, "band": band, "vtune_v": vstart, "step_ps": step * 1e12,
        "cycles": cycles,
        "measured": {
            "span_us": duration * 1e6,
            "cpu_s": cpu,
            "cpu_s_per_us": per_us,
            "first_error_ps": errors[0] * 1e12,
            "last_error_ps": errors[-1] * 1e12,
            "count_error": int(np.max(np.abs(counts - divide))),
            "errors_ps": np.round(errors * 1e12, 2).tolist(),
        },
        "projected": {
            "model_errors_ps": np.round(model * 1e12, 2).tolist(),
            "model_last_error_ps": model[-1] * 1e12,
            "settling_us": settle * 1e6,
            "cpu_s": projected,
            "cpu_h": projected / 3600,
        },
    }
    (workspace.directory / "loop_full.json").write_text(json.dumps(record, indent=1) + "\n")

    emit("cycles", cycles)
    emit("span_us", duration * 1e6)
    emit("cpu_s", cpu)
    emit("cpu_s_per_us", per_us)
    emit("first_error_ps", errors[0] * 1e12)
    emit("last_error_ps", errors[-1] * 1e12)
    emit("model_last_error_ps", model[-1] * 1e12)
    emit("count_error", record["measured"]["count_error"])
    emit("settling_us", settle * 1e6)
    emit("projected_cpu_h", projected / 3600)
    for name, seconds in sorted(workspace.cpu_seconds.items()):
        print(f"cpu {name}: {seconds:.1f} s")
    emit("wall_s", time.monotonic() - began)
    return 0


RECORDS = Path(__file__).resolve().parent.parent / "doc" / "loop_full"
CORNERS = ("tt", "ss", "ff")
MARKS = {"measured": "measured", "model": "model", "projected": "projected"}


def commit():
    """HEAD of the project, marked when tracked files differ from it."""
    root = RECORDS.parent.parent
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise SimulationError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if changed else "")


def keep(run_json):
    """Copy a run's record under doc/loop_full with its date and commit, and redraw the record page."""
    record = json.loads(Path(run_json).read_text())
    record["date"] = datetime.date.today().isoformat()
    record["commit"] = commit()
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{record['corner']}.json").write_text(json.dumps(record, indent=1) + "\n")
    write_page()


def gap(record):
    errors = np.array(record["measured"]["errors_ps"])
    model = np.array(record["projected"]["model_errors_ps"])
    return float(100 * np.max(np.abs(errors - model)) / abs(errors[0]))


def write_page():
    records = [json.loads((RECORDS / f"{corner}.json").read_text())
               for corner in CORNERS if (RECORDS / f"{corner}.json").is_file()]
    if not records:
        raise SimulationError(f"no record in {RECORDS}")
    rows = [
        ("date, commit", None, lambda r: f"{r['date']}, {r['commit']}"),
        ("band, vtune at start", None, lambda r: f"{r['band']}, {r['vtune_v']:.4f} V"),
        ("time step", None, lambda r: f"{r['step_ps']:g} ps"),
        ("reference cycles", None, lambda r: f"{r['cycles']}"),
        ("simulated span", "measured", lambda r: f"{r['measured']['span_us'] * 1e3:.1f} ns"),
        ("CPU time of the run", "measured", lambda r: f"{r['measured']['cpu_s']:,.0f} s"),
        ("CPU time a simulated microsecond", "measured", lambda r: f"{r['measured']['cpu_s_per_us']:,.0f} s"),
        ("count error over the run", "measured", lambda r: f"{r['measured']['count_error']}"),
        ("phase error, first and last cycle", "measured",
         lambda r: f"{r['measured']['first_error_ps']:.1f} to {r['measured']['last_error_ps']:.1f} ps"),
        ("largest overshoot", "measured", lambda r: f"{-min(r['measured']['errors_ps']):.1f} ps"),
        ("model's error at the last cycle", "model", lambda r: f"{r['projected']['model_last_error_ps']:.1f} ps"),
        ("model's largest overshoot", "model", lambda r: f"{-min(r['projected']['model_errors_ps']):.1f} ps"),
        ("largest gap between model and run", "measured", lambda r: f"{gap(r):.1f} % of the first error"),
        ("model's time to settle within 2 ps", "model", lambda r: f"{r['projected']['settling_us']:.2f} us"),
        ("CPU time to settle on transistors", "projected", lambda r: f"{r['projected']['cpu_h']:.1f} h"),
    ]
    lines = [
        ".. generated by make loop-full (benches/loop_full.py) from the records in doc/loop_full/; "
        "not edited by hand",
        "",
        "Whole loop on transistors",
        "=========================",
        "",
        "make loop-full runs the closed loop wholly on transistors at one corner (oscillator, coil, dividers, "
        "counters, detector, pump, filter, tuning monitor, bias cell and output path, with the extracted "
        "prescaler). It presets the loop as the loop bench does, with band search's band and one start-up run, "
        "then places the reference 1 ns ahead of fb, the settling run's phase step, and runs for a fixed number "
        "of reference cycles. The CPU time is that of the one ngspice run on one thread. The projected time "
        "to settle multiplies the measured CPU time a microsecond by the start-up span and the linear model's "
        "time to bring the same first error within 2 ps, with the pump current, filter and oscillator gain "
        "measured in the same run folder.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Kind",
        *[f"     - {record['corner']}" for record in records],
    ]
    for label, kind, value in rows:
        lines.append(f"   * - {label}")
        lines.append(f"     - {MARKS[kind] if kind else ''}")
        lines += [f"     - {value(record)}" for record in records]
    worst = max(record["projected"]["cpu_h"] for record in records)
    lines += [
        "",
        f"A full settle on transistors would take up to {worst:.1f} hours of CPU time a corner (projected), "
        "against the 30 minutes a corner beyond which the specification lets two runs stand in its place. "
        "CI therefore runs the settling run, with a behavioural oscillator and divider fitted at the same "
        "corner, and the ten-cycle transistor run started in lock.",
        "",
        ".. image:: plots/loop_full.png",
        "",
    ]
    (RECORDS.parent / "loop_full.rst").write_text("\n".join(lines))
    plot(records)


def plot(records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    for record, colour in zip(records, ("C0", "C1", "C2")):
        errors = np.array(record["measured"]["errors_ps"])
        model = np.array(record["projected"]["model_errors_ps"])
        cycles = np.arange(errors.size)
        axes.plot(cycles, errors, "o", color=colour, markersize=3, label=f"{record['corner']}, transistors")
        axes.plot(cycles, model, "-", color=colour, linewidth=1, label=f"{record['corner']}, model")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("make loop-full: whole loop on transistors after a 1 ns step", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(RECORDS.parent / "plots" / "loop_full.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--keep", metavar="RUN_JSON", help="record a run's loop_full.json under doc/loop_full")
    arguments = parser.parse_args()
    try:
        if arguments.keep:
            keep(arguments.keep)
            sys.exit(0)
        sys.exit(main())
    except (SimulationError, measure.MeasurementError, loop_model.ModelError) as error:
        print(f"loop_full bench failed: {error}", file=sys.stderr)
        sys.exit(1)
