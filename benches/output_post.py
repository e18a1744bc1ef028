import os
import sys
from pathlib import Path

import numpy as np

from aalis import measure
from aalis.spice import SimulationError, emit, read_wrdata

WAVEFORM = "output_waveform.txt"
GATE_CASES = ("output_gate_case2.txt", "output_gate_case3.txt")
MINIMUM_PERIODS = 10
PERIOD = 1e-9
# clk_en is asynchronous to the output clock and passes two flip-flops on falling edges of the
# trimmed clock, so the pulse in progress when clk_en falls, and those that start within two
# periods after it, may close the burst
CLOSING_WINDOW = 2 * PERIOD
# the record must go on this long after clk_en falls, so that a late edge would be seen
TAIL = 3 * PERIOD
MINIMUM_PULSES = 3


def duty_figures(path, vdd):
    time, (clock_out, spine) = _columns(path, 2)
    level = vdd / 2
    periods = measure.crossings(time, clock_out, level, "rise").size - 1
    if periods < MINIMUM_PERIODS:
        raise measure.MeasurementError(f"{periods} whole periods recorded, {MINIMUM_PERIODS} needed")
    edges, _ = _edges(time, clock_out, level)
    return {
        "duty_pct": measure.duty_cycle(time, clock_out, level),
        "spine_duty_pct": measure.duty_cycle(time, spine, level),
        "out_freq_ghz": measure.frequency(time, clock_out, level) / 1e9,
    }, float(np.min(np.diff(edges)))


def gate_figures(path, vdd):
    """Edges on clk_out while clk_en is low, and the shortest high or low time of the burst."""
    time, (clock_out, clk_en) = _columns(path, 2)
    level = vdd / 2
    rises = measure.crossings(time, clk_en, level, "rise")
    falls = measure.crossings(time, clk_en, level, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise measure.MeasurementError(f"{path.name}: clk_en must rise once and then fall once "
                                       f"({rises.size} rises, {falls.size} falls)")
    raised, lowered = rises[0], falls[0]
    if time[-1] < lowered + TAIL:
        raise measure.MeasurementError(f"{path.name} ends {(time[-1] - lowered) * 1e9:.3f} ns after clk_en falls, "
                                       f"{TAIL * 1e9:.1f} ns needed")

    edges, rising = _edges(time, clock_out, level)
    before = edges < raised
    after = edges > lowered
    closing = _closing(edges[after], rising[after], lowered)
    gated = int(np.count_nonzero(before)) + int(np.count_nonzero(after)) - closing

    burst = edges[~before & ~after]
    burst_rising = rising[~before & ~after]
    burst = np.concatenate([burst, edges[after][:closing]])
    burst_rising = np.concatenate([burst_rising, rising[after][:closing]])
    if burst.size == 0 or not burst_rising[0] or burst_rising[-1]:
        raise measure.MeasurementError(f"{path.name}: clk_out gives no whole pulse while clk_en is high")
    if burst.size < 2 * MINIMUM_PULSES:
        raise measure.MeasurementError(f"{path.name}: {burst.size // 2} pulses while clk_en is high, "
                                       f"{MINIMUM_PULSES} needed")
    return gated, float(np.min(np.diff(burst)))


def _closing(edges, rising, lowered):
    """How many of the edges after clk_en falls belong to the closing pulses."""
    count = 0
    if edges.size and not rising[0]:
        count = 1
    while count + 1 < edges.size and rising[count] and edges[count] <= lowered + CLOSING_WINDOW:
        count += 2
    return count


def _edges(time, clock, level):
    """Crossings of level in time order, and whether each is rising."""
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges)
    return edges[order], rising[order]


def figures(directory, vdd):
    directory = Path(directory)
    result, shortest = duty_figures(directory / WAVEFORM, vdd)
    gated = 0
    for name in GATE_CASES:
        edges, pulse = gate_figures(directory / name, vdd)
        gated += edges
        shortest = min(shortest, pulse)
    result["gated_edges"] = gated
    result["shortest_pulse_ps"] = shortest * 1e12
    return result


def _columns(path, count):
    time, values = read_wrdata(path)
    if len(values) != count:
        raise SimulationError(f"{path} holds {len(values)} signals, {count} expected")
    return time, values


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set: run this script through signoff")
    try:
        for name, value in figures(directory, vdd).items():
            emit(name, value)
    except (SimulationError, measure.MeasurementError, ValueError) as error:
        sys.exit(f"output bench: {error}")


if __name__ == "__main__":
    main()
