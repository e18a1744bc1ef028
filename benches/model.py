import sys

import numpy as np

from aalis import band_search, characterise, loop_model
from aalis.spice import Workspace, emit


def lock_time(parameters):
    """Worst lock from cold start over N and count error, from the search's own steps."""
    bands = parameters.bands()
    worst = 0.0
    for divide in characterise.DIVIDES:
        goal = band_search.target(divide)
        for error in (-1, 0, 1):
            result = band_search.search(bands, parameters.vdd, goal, error)
            offset = bands.at(result.code, parameters.vdd / 2) - goal
            loop = loop_model.Loop(parameters.pump_current(), kvco_at(parameters, result.code),
                                   divide, parameters.impedance_near(parameters.vdd / 2))
            worst = max(worst, loop_model.lock_time(loop, len(result.steps), offset))
    return worst


def kvco_at(parameters, code, vtune=None):
    vtune = parameters.vdd / 2 if vtune is None else vtune
    curve = parameters.tuning.at(code)
    slopes = np.diff(curve) / np.diff(parameters.tuning.vtune)
    index = int(np.clip(np.searchsorted(parameters.tuning.vtune, vtune) - 1, 0, slopes.size - 1))
    return float(slopes[index])


def report(parameters):
    bandwidth_min, bandwidth_max, margin = characterise.loop_figures(parameters)
    emit("bandwidth_min_mhz", bandwidth_min / 1e6)
    emit("bandwidth_max_mhz", bandwidth_max / 1e6)
    emit("phase_margin_deg", margin)
    emit("band_margin_mhz", band_search.band_margin(parameters.bands(), parameters.vdd, parameters.window))
    emit("lock_time_us", lock_time(parameters) * 1e6)

    emit("icp_ua", parameters.pump_current() * 1e6)
    emit("c3_low_pf", parameters.c3[0] * 1e12)
    emit("c3_high_pf", parameters.c3[-1] * 1e12)
    slopes = np.diff(parameters.tuning.frequency, axis=1) / np.diff(parameters.tuning.vtune)
    emit("kvco_min_mhz_per_v", slopes.min() / 1e6)
    emit("kvco_max_mhz_per_v", slopes.max() / 1e6)

    # datasheet figures in the middle band at N = 32
    middle = loop_model.Loop(parameters.pump_current(), kvco_at(parameters, 4), 32,
                             parameters.impedance_near(parameters.vdd / 2))
    emit("closed_loop_3db_mhz", loop_model.closed_loop_3db(middle) / 1e6)
    for code in sorted(parameters.icp):
        loop = loop_model.Loop(parameters.pump_current(code), middle.kvco, 32, middle.filter)
        emit(f"bandwidth_code{code}_mhz", loop_model.crossover(loop) / 1e6)


def main():
    workspace = Workspace()
    parameters = characterise.measure(workspace)
    report(parameters)
    for name, seconds in sorted(workspace.cpu_seconds.items()):
        print(f"cpu {name}: {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
