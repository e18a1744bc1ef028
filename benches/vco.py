import argparse
import sys
from pathlib import Path

import numpy as np

from aalis import oscillator
from aalis.measure import MeasurementError
from aalis.oscillator import Point
from aalis.spice import ROOT, SimulationError, Workspace, emit, extracted_blocks

PLOT = ROOT / "doc" / "plots" / "tuning_tt.png"
CASES = ROOT / "tests" / "cases"
TABLE_CORNERS = ("tt", "ss", "ff")
LOADS = "prescaler and divide_by_two"
MARGIN = 40e-15
SUPPLY_STEP = 0.05
PUSHING_BANDS = (0, 8, 15)

def margin_points(vdd, margin=MARGIN):
    """The fastest band at the window's top with capacitance added on each tank node, and the slowest
    band at the window's bottom with it taken away."""
    low, high = oscillator.window(vdd, 3)[[0, -1]]
    return Point(0, float(high), margin), Point(oscillator.CODES - 1, float(low), -margin)

def pushing_points(vdd, bands=PUSHING_BANDS, step=SUPPLY_STEP):
    """Each band at vdd / 2 of the corner's vdd, with each supply stepped up and down in turn."""
    points = []
    for band in bands:
        for supply in ("vcc", "vdd"):
            for sign in (1, -1):
                points.append(Point(band, vdd / 2, **{f"{supply}_step": sign * step}))
    return points

def pushing(points, frequencies):
    """Largest frequency change per volt of each supply over the bands, in Hz/V."""
    if len(points) != len(frequencies):
        raise MeasurementError("each pushing point needs one frequency")
    runs = dict(zip(points, frequencies))
    result = {}
    for supply in ("vcc", "vdd"):
        slopes = []
        for point in points:
            step = getattr(point, f"{supply}_step")
            if step <= 0:
                continue
            lower = Point(point.code, point.vtune, point.margin, **{f"{supply}_step": -step})
            if lower not in runs:
                raise MeasurementError(f"band {point.code} has no run with {supply} stepped down")
            slopes.append(abs(runs[point] - runs[lower]) / (2 * step))
        if not slopes:
            raise MeasurementError(f"no run steps {supply}")
        result[supply] = max(slopes)
    return result

def edge_of_window(tuning, code, side):
    """Frequency of a band at one end of the window, which must be that band's extreme there."""
    curve = tuning.at(code)
    index = -1 if side == "high" else 0
    extreme = curve.max() if side == "high" else curve.min()
    if curve[index] != extreme:
        raise MeasurementError(f"band {code} does not reach its {side}est frequency at the window's "
                               f"{'top' if side == 'high' else 'bottom'}")
    return curve[index]

def measure():
    workspace = Workspace()
    window = oscillator.window(workspace.vdd, 3)
    tuning = oscillator.tuning_table(workspace, voltages=window)
    rails = oscillator.rail_frequencies(workspace)

    plus, minus = margin_points(workspace.vdd)
    edge_of_window(tuning, plus.code, "high")
    edge_of_window(tuning, minus.code, "low")
    margin_runs = oscillator.run_points(workspace, [plus, minus])
    pushes = pushing_points(workspace.vdd)
    pushed = oscillator.run_points(workspace, pushes)
    vtune_capacitance = oscillator.vtune_capacitance(workspace, [window[0], window[-1]])

    figures = oscillator.summary(tuning, workspace.vdd, rails)
    figures["f_high_plus40f_ghz"] = margin_runs[0]["frequency"] / 1e9
    figures["f_low_minus40f_ghz"] = margin_runs[1]["frequency"] / 1e9
    figures["lv_max_v"] = max(figures["lv_max_v"], *(run["lv_voltage"] for run in margin_runs))
    figures["npn_forced_vce_max_v"] = max(figures["npn_forced_vce_max_v"],
                                          *(run["forced_vce"] for run in margin_runs))
    slopes = pushing(pushes, [run["frequency"] for run in pushed])
    figures["pushing_vcc_mhz_v"] = slopes["vcc"] / 1e6
    figures["pushing_vdd_mhz_v"] = slopes["vdd"] / 1e6
    figures["vtune_cap_low_pf"] = vtune_capacitance[0] * 1e12
    figures["vtune_cap_high_pf"] = vtune_capacitance[1] * 1e12
    figures["retried_points"] = len(oscillator.RETRIED)
    for name, value in figures.items():
        emit(name, value)

    kvco = oscillator.gains(tuning.vtune, tuning.frequency)
    for code in tuning.codes:
        print(f"band {code}: {', '.join(f'{value / 1e6:.1f}' for value in tuning.at(code))} MHz, "
              f"gain {', '.join(f'{value / 1e6:.0f}' for value in kvco[code])} MHz/V")
    for point, run in zip(pushes, pushed):
        print(f"{point.name}: {run['frequency'] / 1e6:.3f} MHz")
    for name, attempt in sorted(oscillator.RETRIED.items()):
        print(f"{name} ran at attempt {attempt}")

    drawn = extracted_blocks(workspace.netlist.read_text())
    netlist = f"schematic with the extracted {', '.join(drawn)}" if drawn else "schematic"
    note = (f"vco bench, corner {workspace.corner} ({workspace.temp:g} C, vdd {workspace.vdd:g} V, "
            f"vcc {workspace.vcc:g} V), {netlist}, loads {LOADS}, bias cell")
    oscillator.write_table(workspace.directory / "tuning.csv", tuning, note)
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}")

def copy_tables(runs, folder=CASES):
    """Each corner's tuning.csv from a vco bench run as the band table that the logic bench reads.

    runs holds one folder a corner, in the order of TABLE_CORNERS; the note of each run must name
    that corner."""
    if len(runs) != len(TABLE_CORNERS):
        raise MeasurementError(f"give one run folder for each of {', '.join(TABLE_CORNERS)}")
    written = []
    for corner, run in zip(TABLE_CORNERS, runs):
        source = Path(run) / "tuning.csv"
        vtune, frequency, note = oscillator.read_table(source)
        if not note.startswith(f"vco bench, corner {corner} "):
            raise MeasurementError(f"{source} is not a vco bench run at {corner}: {note!r}")
        if vtune.size != 3:
            raise MeasurementError(f"{source} holds {vtune.size} tuning voltages, not the window's ends and middle")
        tuning = oscillator.Tuning(codes=range(oscillator.CODES), vtune=vtune, frequency=frequency,
                                   **{name: np.ones(frequency.shape) for name in
                                      ("amplitude", "power", "div_swing", "clk_swing", "lv_voltage", "vce")})
        target = Path(folder) / f"bands_{corner}.csv"
        oscillator.write_table(target, tuning, f"{note}; copied by python3 -m benches.vco --tables")
        written.append(target)
    return written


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
    parser.add_argument("--tables", nargs=3, metavar="RUN", help="copy the tuning tables of vco bench runs at "
                        f"{', '.join(TABLE_CORNERS)} (their run folders, in that order) into {CASES}")
    arguments = parser.parse_args()
    try:
        if arguments.tables:
            for path in copy_tables(arguments.tables):
                print(f"wrote {path}")
        elif arguments.plot:
            draw(arguments.plot, arguments.output)
        else:
            measure()
    except (SimulationError, MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)

if __name__ == "__main__":
    main()
