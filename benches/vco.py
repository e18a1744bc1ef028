import argparse
import sys
from pathlib import Path

from aalis import oscillator
from aalis.measure import MeasurementError
from aalis.spice import ROOT, SimulationError, Workspace, emit

PLOT = ROOT / "doc" / "plots" / "tuning_tt.png"
LOADS = "prescaler and divide_by_two"


def measure():
    workspace = Workspace()
    tuning = oscillator.tuning_table(workspace)
    rails = oscillator.rail_frequencies(workspace)
    window = oscillator.window(workspace.vdd)
    vtune_capacitance = oscillator.vtune_capacitance(workspace, [window[0], window[-1]])

    figures = oscillator.summary(tuning, workspace.vdd, rails)
    figures["vtune_cap_low_pf"] = vtune_capacitance[0] * 1e12
    figures["vtune_cap_high_pf"] = vtune_capacitance[1] * 1e12
    for name, value in figures.items():
        emit(name, value)

    note = f"vco bench, corner {workspace.corner}, schematic, loads {LOADS}, bias cell"
    oscillator.write_table(workspace.directory / "tuning.csv", tuning, note)
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}", file=sys.stderr)


def draw(table, output):
    vtune, frequency, note = oscillator.read_table(table)
    if not note:
        raise MeasurementError(f"{table} does not say which run made it")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    oscillator.plot(output, vtune, frequency, f"Tuning curves: {note}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.vco")
    parser.add_argument("--plot", metavar="TUNING_CSV", help="draw the tuning curves of a run's tuning.csv")
    parser.add_argument("--output", default=str(PLOT), help="where --plot writes its PNG")
    arguments = parser.parse_args()
    try:
        if arguments.plot:
            draw(arguments.plot, arguments.output)
        else:
            measure()
    except (SimulationError, MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
