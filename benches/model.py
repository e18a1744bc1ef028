import sys

from aalis import band_search, characterise, cold_start, loop_model, oscillator
from aalis.characterise import DIVIDES, RESET_CODE
from aalis.measure import MeasurementError
from aalis.spice import SimulationError, Workspace, emit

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


def main():
    workspace = Workspace()
    try:
        parameters = characterise.measure(workspace)
        bias_time = characterise.bias_startup(workspace)
        report(parameters, bias_time)
    except (SimulationError, MeasurementError, loop_model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        for name, seconds in sorted(workspace.cpu_seconds.items()):
            print(f"cpu {name}: {seconds:.1f} s")
        print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
