import sys

from aalis import band_search, characterise, cold_start, loop_model, noise, oscillator
from aalis.characterise import DIVIDES, RESET_CODE
from aalis.measure import MeasurementError
from aalis.spice import SimulationError, Workspace, emit, extracted_blocks

SPECTRA = "phase_noise.csv"
SOURCE_FIGURES = {"vco": "jitter_vco_ps", "pump": "jitter_pump_ps", "filter": "jitter_filter_ps",
                  "divider": "jitter_divider_ps", "output": "jitter_output_ps"}


def lock_time(parameters, bias_time):
    """Worst cold start over N and count error, as the controller runs it; cal_fail stops the bench."""
    bands = parameters.bands()
    worst = 0.0
    for divide in DIVIDES:
        def loop_for(code, vtune):
            return parameters.loop_for(code, vtune, divide)
        for error in (-1, 0, 1):
            worst = max(worst, cold_start.lock_time(bands, loop_for, parameters.vdd, divide, bias_time, error))
    return worst


def report_loop(parameters, prefix="", label="measured"):
    figures = characterise.loop_figures(parameters)
    emit(f"{prefix}bandwidth_min_mhz", figures.bandwidth_min / 1e6)
    emit(f"{prefix}bandwidth_max_mhz", figures.bandwidth_max / 1e6)
    emit(f"{prefix}phase_margin_deg", figures.phase_margin)
    emit(f"{prefix}closed_loop_3db_min_mhz", figures.closed_loop_min / 1e6)
    emit(f"{prefix}closed_loop_3db_max_mhz", figures.closed_loop_max / 1e6)
    worst = figures.worst
    print(f"{label}: least phase margin in band {worst.band} at {worst.vtune:.3f} V with N of {worst.divide}, "
          f"crossover {worst.crossover / 1e6:.3f} MHz")


def report(parameters, bias_time):
    print("loop model: continuous time, Icp Z(f) Kvco / (N s), no detector or pump delay added")
    report_loop(parameters)
    emit("band_margin_mhz", band_search.band_margin(parameters.bands(), parameters.vdd, parameters.window))
    emit("bias_startup_us", bias_time * 1e6)

    middle = parameters.vdd / 2
    low, high = parameters.window
    emit("icp_ua", parameters.pump_current(RESET_CODE, middle) * 1e6)
    emit("icp_low_ua", parameters.pump_current(RESET_CODE, low) * 1e6)
    emit("icp_high_ua", parameters.pump_current(RESET_CODE, high) * 1e6)
    emit("c3_low_pf", parameters.c3[0] * 1e12)
    emit("c3_high_pf", parameters.c3[-1] * 1e12)
    slopes = oscillator.gains(parameters.tuning.vtune, parameters.tuning.frequency)
    emit("kvco_min_mhz_per_v", slopes.min() / 1e6)
    emit("kvco_max_mhz_per_v", slopes.max() / 1e6)

    # datasheet: every pump code over bands, segments and N
    for code in parameters.codes():
        figures = characterise.loop_figures(parameters, code)
        emit(f"bandwidth_code{code}_min_mhz", figures.bandwidth_min / 1e6)
        emit(f"bandwidth_code{code}_max_mhz", figures.bandwidth_max / 1e6)

    emit("lock_time_us", lock_time(parameters, bias_time) * 1e6)


def report_jitter(workspace, estimates):
    """The budget at each N, its stages, the worse N's figures and the spectra file."""
    budgets = {divide: estimate.jitter() for divide, estimate in estimates.items()}
    for divide, estimate in sorted(estimates.items()):
        lock, figures, loop = estimate.lock, budgets[divide], estimate.loop
        sources = ", ".join(f"{source} {figures[source] * 1e12:.3f}" for source in noise.SOURCES)
        print(f"N = {divide} (band {lock.code}, vtune {lock.vtune:.3f} V, Kvco {loop.kvco / 1e6:.0f} MHz/V, "
              f"Icp {loop.icp * 1e6:.1f} uA, bandwidth {estimate.details['bandwidth'] / 1e6:.2f} MHz, "
              f"pump on {100 * estimate.details['duty']:.2f}% of the cycle): {sources}, "
              f"total {figures['total'] * 1e12:.3f} ps rms")
        sensitivity = estimate.details["sensitivity"]
        shared = estimate.details["shared_with"]
        print(f"N = {divide} impulse sensitivity{'' if shared == divide else f' (the run of N = {shared})'}: "
              f"rms {noise.isf_rms(sensitivity.coefficients):.4g} rad/C, mean {sensitivity.coefficients[0]:.3g} rad/C, "
              f"kicks of twice the charge give {sensitivity.charge_scale:.3f} times it, "
              f"crossing fit residual {sensitivity.residual * 1e15:.1f} fs; free-running L(1 MHz) "
              f"{noise.free_running_dbc(estimate, 1e6):.1f} dBc/Hz")
        for stage, (path, rate_slew, sigma) in estimate.details["stages"].items():
            print(f"N = {divide} {path} stage {stage}: {sigma * 1e3:.3f} mV rms at {rate_slew / 1e9:.2f} V/ns, "
                  f"{sigma / rate_slew * 1e15:.0f} fs an edge")
    for source, covers in noise.SOURCE_COVERS.items():
        print(f"source {source} covers {covers}")
    for stage, covers in noise.COVERS.items():
        print(f"stage {stage} covers {covers}")
    print("note: each stage's node noise is taken whole at a static point, which overstates a high-gain node "
          "that its edge crosses faster than the node's own time constant")

    divide = noise.worse(budgets)
    figures = budgets[divide]
    print(f"note: every jitter figure is an estimate from simulated sensitivities and device noise, "
          f"10 kHz to 62.5 MHz at the reset pump code, the worse of N = {' and '.join(map(str, sorted(budgets)))}; "
          f"{noise.REFERENCE}")
    emit("jitter_ps", figures["total"] * 1e12)
    for source, name in SOURCE_FIGURES.items():
        emit(name, figures[source] * 1e12)
    emit("jitter_n", divide)
    drawn = extracted_blocks(workspace.netlist.read_text())
    netlist = f"schematic with the extracted {', '.join(drawn)}" if drawn else "schematic"
    note = f"model bench, corner {workspace.corner}, {netlist}, estimate, {noise.REFERENCE}"
    noise.write_spectra(workspace.directory / SPECTRA, estimates, note)


def cpu_total(workspace):
    return sum(workspace.cpu_seconds.values())


def main():
    workspace = Workspace()
    spent = {}
    try:
        parameters = characterise.measure(workspace)
        spent["parameters"] = cpu_total(workspace)
        bias_time = characterise.bias_startup(workspace)
        spent["bias start-up"] = cpu_total(workspace) - sum(spent.values())
        report(parameters, bias_time)
        estimates = noise.estimates(workspace, parameters, DIVIDES)
        spent["noise"] = cpu_total(workspace) - sum(spent.values())
        report_jitter(workspace, estimates)
    except (SimulationError, MeasurementError, loop_model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        for name, seconds in sorted(workspace.cpu_seconds.items()):
            print(f"cpu {name}: {seconds:.1f} s")
        for name, seconds in spent.items():
            print(f"cpu {name} runs: {seconds:.0f} s")
        print(f"cpu seconds: {cpu_total(workspace):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
