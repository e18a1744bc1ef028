import os
import sys
from pathlib import Path

from aalis import measure
from aalis.spice import SimulationError, emit, read_wrdata

WAVEFORM = "output_waveform.txt"
MINIMUM_PERIODS = 10


def figures(path, vdd):
    time, (clock_out, spine) = _columns(path)
    level = vdd / 2
    periods = measure.crossings(time, clock_out, level, "rise").size - 1
    if periods < MINIMUM_PERIODS:
        raise measure.MeasurementError(f"{periods} whole periods recorded, {MINIMUM_PERIODS} needed")
    return {
        "duty_pct": measure.duty_cycle(time, clock_out, level),
        "spine_duty_pct": measure.duty_cycle(time, spine, level),
        "out_freq_ghz": measure.frequency(time, clock_out, level) / 1e9,
    }


def _columns(path):
    time, values = read_wrdata(path)
    if len(values) != 2:
        raise SimulationError(f"{path} holds {len(values)} signals, 2 expected")
    return time, values


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set: run this script through signoff")
    try:
        for name, value in figures(directory / WAVEFORM, vdd).items():
            emit(name, value)
    except (SimulationError, measure.MeasurementError, ValueError) as error:
        sys.exit(f"output bench: {error}")


if __name__ == "__main__":
    main()
