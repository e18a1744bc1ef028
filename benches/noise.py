import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from aalis import characterise, noise
from aalis.loop_model import ModelError
from aalis.measure import MeasurementError
from aalis.spice import ROOT, SimulationError, Workspace, emit

PLOT = ROOT / "doc" / "plots" / "phase_noise_tt.png"
SPECTRA = "phase_noise.csv"
FIGURES = {"vco": "jitter_vco_ps", "pump": "jitter_pump_ps", "filter": "jitter_filter_ps",
           "divider": "jitter_divider_ps", "output": "jitter_output_ps"}


def write_spectra(path, estimate, note):
    frequency, curves = noise.phase_noise(estimate)
    names = list(curves)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in names])
        for index, offset in enumerate(frequency):
            writer.writerow([f"{offset:.6g}"] + [f"{curves[name][index]:.3f}" for name in names])


def read_spectra(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    expected = ["offset_hz"] + [f"{name}_dbc_hz" for name in (*noise.SOURCES, "total")]
    if not notes or not rows or rows[0] != expected:
        raise MeasurementError(f"{path}: a note line and the header {','.join(expected)} are needed")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(expected):
        raise MeasurementError(f"{path}: needs two rows at least, each of {len(expected)} values")
    return table[:, 0], dict(zip((*noise.SOURCES, "total"), table[:, 1:].T)), notes[0]


def draw(spectra, output):
    frequency, curves, note = read_spectra(spectra)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    noise.plot_curves(output, frequency, curves, f"Phase noise by source (estimate): {note}")


def measure():
    workspace = Workspace()
    parameters = characterise.measure(workspace)
    estimates = {divide: noise.estimate(workspace, parameters, divide) for divide in characterise.DIVIDES}
    missing = {divide: estimate.details["missing"] for divide, estimate in estimates.items() if estimate.details["missing"]}
    if missing:
        for divide, estimate in estimates.items():
            partial = ", ".join(f"{source} {value * 1e12:.3f} ps" for source, value in estimate.partial().items())
            print(f"N = {divide}, sources estimated so far (no total): {partial}")
        for divide, paths in missing.items():
            for path, reasons in paths.items():
                for reason in reasons:
                    print(f"N = {divide}: no {path} estimate, {reason}", file=sys.stderr)
        report_cpu(workspace)
        raise MeasurementError("a source could not be estimated, so no jitter total is given")
    budgets = {divide: estimate.jitter() for divide, estimate in estimates.items()}

    for divide, estimate in estimates.items():
        lock, figures = estimate.lock, budgets[divide]
        sources = ", ".join(f"{source} {figures[source] * 1e12:.3f}" for source in noise.SOURCES)
        print(f"N = {divide} (band {lock.code}, vtune {lock.vtune:.3f} V, Kvco {lock.kvco / 1e6:.0f} MHz/V, "
              f"bandwidth {estimate.details['bandwidth'] / 1e6:.2f} MHz, pump on {100 * estimate.details['duty']:.2f}%): "
              f"{sources}, total {figures['total'] * 1e12:.3f} ps rms, 10 kHz to 62.5 MHz")
        sensitivity = estimate.details["sensitivity"]
        print(f"N = {divide} impulse sensitivity: rms {noise.isf_rms(sensitivity.coefficients):.4g} rad/C, "
              f"mean {sensitivity.coefficients[0]:.3g} rad/C, kicks of twice the charge within "
              f"{100 * sensitivity.linearity:.1f}% of the peak, crossing fit residual {sensitivity.residual * 1e15:.1f} fs")
        for stage, (path, rate_slew, sigma) in estimate.details["stages"].items():
            print(f"N = {divide} {path} stage {stage}: {sigma * 1e3:.3f} mV rms at {rate_slew / 1e9:.2f} V/ns, "
                  f"{sigma / rate_slew * 1e15:.1f} fs an edge")
    print(f"note: {noise.REFERENCE}; {noise.CAVEAT}")

    divide = noise.worse(budgets)
    figures = budgets[divide]
    emit("jitter_ps", figures["total"] * 1e12)
    for source, name in FIGURES.items():
        emit(name, figures[source] * 1e12)
    emit("jitter_n", divide)

    corner = workspace.corner
    carrier = max(characterise.DIVIDES)
    lock = estimates[carrier].lock
    note = (f"noise bench, corner {corner}, schematic, N = {carrier}, band {lock.code}, "
            f"vtune {lock.vtune:.3f} V; {noise.REFERENCE}")
    write_spectra(workspace.directory / SPECTRA, estimates[carrier], note)
    report_cpu(workspace)


def report_cpu(workspace):
    for name, seconds in sorted(workspace.cpu_seconds.items()):
        print(f"cpu {name}: {seconds:.1f} s")
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.noise")
    parser.add_argument("--plot", metavar="SPECTRA_CSV", help=f"draw the phase noise of a run's {SPECTRA}")
    parser.add_argument("--output", default=str(PLOT), help="where --plot writes its PNG")
    arguments = parser.parse_args()
    try:
        if arguments.plot:
            draw(arguments.plot, arguments.output)
        else:
            measure()
    except (SimulationError, MeasurementError, ModelError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
