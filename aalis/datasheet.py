import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "datasheet.rst"
MAIN = "aalis"
MINUS = "\u2212"
UNITS = {"us": "µs"}
AT_UNITS = {"temp": "°C", "vdd": "V", "vcc": "V"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
WHERE = re.compile(r"^(\w+)(?: sample (\d+)| ((?:[A-Za-z_]\w*=\S+ ?)+))?$")
CELL_LINE = re.compile(r"^\* (\w+)(, extracted\b.*)?$")

# benches whose runs list no cell, and what they simulate instead
CONFIGURED_VIEWS = {"logic": "RTL", "flow": "RTL through the OpenROAD flow"}
MODEL_BENCHES = ("model",)

# the loop bench's settling run holds no oscillator, divider or prescaler on transistors
SETTLING_FIGURES = ("loop.settling_error_ps", "loop.model_error_pct")
SETTLING_VIEW = "schematic, behavioural oscillator and divider"

BENCHES = {
    "vco": ("Oscillator", "Transistor runs of the oscillator with its coil, bias cell and loads at every band and "
            "tuning voltage."),
    "divider": ("Feedback divider", "Transistor runs of the prescaler, level converters, counters, bias cell and "
                "detector for N = 31 and 32 at 4.03 and 5.0 GHz."),
    "pump": ("Detector and pump", "Transistor runs of the detector and pump with the filter and oscillator, with "
             "mismatch samples at each corner."),
    "spur": ("Reference spur", "The pump's ripple in lock from transistor runs, on the oscillator's gain."),
    "model": ("Loop dynamics and jitter", "The phase-domain model, whose parameters (oscillator bands and gains, "
              "vtune capacitance, pump current at each tuning voltage, filter impedance, bias start-up) come from "
              "transistor runs made by the same bench at that corner."),
    "loop": ("Closed loop", "The settling run holds the transistor detector, pump, filter, tuning monitor and bias "
             "cell around a behavioural oscillator and divider fitted at the corner, and starts from a 1 ns phase "
             "error. The transistor run is the whole IP on transistors for ten reference cycles started in lock."),
    "output": ("Output path", "Transistor runs of the two divide_by_two stages and the output buffer driving one "
               "sg13g2_buf_8 and 50 fF of wire, with mismatch samples at each corner. The duty-cycle figures hold for "
               "that load. The trim senses a copy of the output stage, so it does not correct the load on clk_out, "
               "and with a heavier load the duty cycle can leave 48 to 52%."),
    "bias": ("Bias", "Transistor runs of the bias cell over fast and slow supply ramps."),
    "monitor": ("Tuning monitor", "Transistor runs of the tuning monitor with mismatch samples at each corner."),
    "logic": ("Controller", "The controller's self-checking bench and reset test in Icarus under cocotb, around the "
              "phase-domain model, at no corner."),
    "flow": ("Controller implementation", "The controller through the kit's stock OpenROAD flow, at no corner."),
}

JITTER_SOURCES = (
    ("jitter_vco_ps", "Oscillator (tank devices through the impulse sensitivity)"),
    ("jitter_pump_ps", "Detector and pump"),
    ("jitter_filter_ps", "Filter resistors"),
    ("jitter_divider_ps", "Dividers to the detector (prescaler, converter, counters, detector inputs)"),
    ("jitter_output_ps", "Output path (two divide_by_two stages, output buffer)"),
    ("jitter_ps", "Total, root sum of squares"),
)

POWER = (
    ("loop", "power_mw", 1.0, "Whole IP, both supplies, loop bench transistor run"),
    ("vco", "vco_power_mw", 1.0, "Oscillator (vcc), largest over bands and tuning voltages"),
    ("divider", "divider_power_mw", 1.0, "Prescaler and level converters (vcc and vdd), largest over the cases"),
    ("divider", "counters_power_mw", 1.0, "Counters (vdd_div), largest over the cases"),
    ("pump", "pump_power_mw", 1.0, "Detector and pump (vdd)"),
    ("output", "output_power_mw", 1.0, "Two divide_by_two stages and output buffer (vcc and vdd)"),
    ("bias", "bias_power_mw", 1.0, "Bias cell (vcc and vdd)"),
    ("monitor", "monitor_power_uw", 1e-3, "Tuning monitor (vdd)"),
)

# direction, supply and function of the analog top level's pins, read from circuits/
PINS = {
    "vcc": ("supply", "vcc", "Supply of the HBT and CML blocks."),
    "vdd": ("supply", "vdd", "Supply of the CMOS blocks."),
    "vdd_div": ("supply", "vdd", "Supply of the counters alone. It is tied to vdd on the chip."),
    "vss": ("ground", "0", "Ground."),
    "enable": ("input", "vdd", "From the controller's bias_enable. Starts the bias cell and the oscillator and runs "
               "the output buffer's duty-cycle trim. Low holds the bias core at zero current, presets the trim to "
               "mid-range and clears the clk_en flip-flop."),
    "ref": ("input", "vdd", "125 MHz reference clock to the detector."),
    "band": ("input", "vdd", "Capacitor bank code of the oscillator. Code 0 is the fastest band."),
    "icp": ("input", "vdd", "Pump current code. Codes 0 to 3 select a nominal 180, 195, 210 and 225 µA."),
    "hold": ("input", "vdd", "Pump hold. High parks vtune at vdd/2."),
    "p": ("input", "vdd_div", "Program code of the counters, 7."),
    "s": ("input", "vdd_div", "Swallow code of the counters, N " + MINUS + " 28."),
    "clk_en": ("input", "vdd", "Output clock enable, from the controller's locked. Taken on a falling edge of the "
               "output clock, so clk_out starts and stops with whole pulses and stays low while it is low."),
    "clk_out": ("output", "vdd", "1 GHz CMOS clock to the clock spine (968.75 MHz at N = 31). The duty-cycle "
                "figures hold for a load of one sg13g2_buf_8 and 50 fF of wire, since the trim does not correct the "
                "load on clk_out."),
    "bias_ok": ("output", "vdd", "Bias currents ready, to the controller."),
    "tune_low": ("output", "vdd", "vtune below 0.25 V."),
    "tune_high": ("output", "vdd", "vtune above vdd " + MINUS + " 0.25 V."),
    "fb": ("output", "vdd_div", "Divided oscillator clock, to the detector and the controller."),
    "vtune": ("analog", "vdd", "Oscillator tuning voltage at the loop filter's output."),
}

DESCRIPTION = (
    "AALIS is a 4 GHz integer-N charge-pump PLL for IHP SG13G2, the general clock generator of a system on "
    "chip. A cross-coupled npn13G2 LC oscillator is locked to a 125 MHz reference through a pulse-swallow "
    "divider, and two CML divide-by-two stages and a duty-cycle-corrected output stage deliver a 1 GHz CMOS "
    "clock (968.75 MHz at N = 31) to the clock spine. The prescaler divides by 5 while the swallow counter "
    "runs and by 4 after it, so N = 4P + S with P = 7 and S = 3 or 4.",
    "The HBT and CML blocks run from vcc and the CMOS blocks from vdd. A controller on the reference clock "
    "starts the bias cell and the oscillator, calibrates the band, detects lock and its loss, and holds the "
    "registers that the system on chip reads and writes.",
)


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    bench: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    corners: list = None
    samples: int = 0
    at: dict = field(default_factory=dict)
    stretch: bool = False


@dataclass
class Configuration:
    name: str
    path: str
    rows: list
    corners: list
    benches: dict
    cells: list
    includes: list


@dataclass
class Value:
    where: str
    corner: str
    sample: int
    conditions: dict
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    configuration: Configuration
    directory: Path
    verdict: str
    version: str
    date: str
    checks: dict
    items: dict
    figures: dict
    not_run: list
    values: dict
    simulated: dict = field(default_factory=dict)


@dataclass
class Result:
    row: Row
    values: dict
    missing: list
    worst: Value = None
    margin: float = None
    status: str = ""
    view: str = ""
    pending: bool = False


# reading the configurations

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} can't be parsed: {error}") from None


def load_tree(root, path, seen=()):
    """The file and every file it includes, included files first."""
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    data = read_toml(path)
    include = data.get("include", [])
    tree = []
    for name in [include] if isinstance(include, str) else include:
        tree += load_tree(root, root / name, seen + (path,))
    return tree + [data]


def parse_row(entry, source):
    try:
        name, figure = entry["name"], entry["figure"]
    except KeyError as missing:
        raise DatasheetError(f"a [[spec]] row in {source} has no {missing.args[0]}") from None
    bench = figure.split(".")[0]
    if "min" not in entry and "max" not in entry:
        raise DatasheetError(f"row {name} in {source} has no limit")
    return Row(name=name, figure=figure, bench=bench, unit=entry.get("unit", ""), about=entry.get("about", name),
               minimum=entry.get("min"), maximum=entry.get("max"), corners=entry.get("corners"),
               samples=int(entry.get("samples", 0)), at=dict(entry.get("at", {})),
               stretch=bool(entry.get("stretch", False)))


def load_configuration(root, path):
    tree = load_tree(root, path)
    name = tree[-1].get("name", path.stem)
    rows, corners, benches, cells, includes = [], [], {}, [], []
    for data in tree:
        rows += [parse_row(entry, path) for entry in data.get("spec", [])]
        corners += data.get("corner", [])
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        cells += data.get("library", {}).get("cells", [])
        includes += data.get("spice", {}).get("include", [])
    if not corners:
        raise DatasheetError(f"{path} and its includes define no corner")
    names = [row.name for row in rows]
    for row in rows:
        if names.count(row.name) > 1:
            raise DatasheetError(f"row {row.name} is defined twice by {path} and its includes")
    return Configuration(name=name, path=path.relative_to(root).as_posix(), rows=rows, corners=corners,
                         benches=benches, cells=cells, includes=[Path(item).stem for item in includes])


def configurations(root):
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"{root / 'signoff'} holds no configuration")
    found = [load_configuration(root, path) for path in paths]
    found.sort(key=lambda configuration: configuration.name != MAIN)
    return found


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path} line {number} can't be parsed: a key with no reason")
        keys.append(parts[0])
    return keys


def is_pending(keys, configuration, row):
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(configuration.name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return True
    return False


# reading the runs

def parse_where(where, corners, source):
    match = WHERE.match(where)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"{source}: where {where!r} can't be parsed")
    conditions = {}
    if match.group(3):
        for pair in match.group(3).split():
            key, _, text = pair.partition("=")
            conditions[key] = text
    return match.group(1), int(match.group(2) or 0), conditions


def read_values(path, configuration):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    corners = [corner["name"] for corner in configuration.corners]
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        for number, fields in enumerate(reader, 2):
            source = f"{path} line {number}"
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{source} can't be parsed: {len(fields)} fields")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{source} can't be parsed: value {text!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{source} can't be parsed: value {text!r}")
            corner, sample, conditions = parse_where(where, corners, source)
            if where in values.setdefault(row, {}):
                raise DatasheetError(f"{source}: {row} at {where} is given twice")
            values[row][where] = Value(where, corner, sample, conditions, value, unit, netlist)
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        figures = report["figures"]
        checks = report["checks"]
        items = {item["name"]: item["status"] for item in checks["spec"]["items"]}
        statuses = {name: check["status"] for name, check in checks.items()}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} can't be parsed: {error!r}") from None
    return report, verdict, figures, statuses, items


def read_run(configuration, runs):
    directory = Path(runs) / configuration.name
    report_path = directory / "report.json"
    report, verdict, figures, statuses, items = read_report(report_path)
    values = read_values(directory / "spec" / "values.csv", configuration)
    date = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).date().isoformat()
    return Run(configuration=configuration, directory=directory, verdict=verdict,
               version=str(report.get("version", "")), date=date, checks=statuses, items=items,
               figures=figures, not_run=list(report.get("not_run", [])), values=values)


def run_folder(run, bench, where):
    return run.directory / "spec" / bench / where.replace(" ", "_").replace("=", "_")


def read_cells(path, cells):
    """The project's cells that a run folder's netlist holds, extracted and from their schematics."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{path} can't be parsed: no title line")
    extracted, schematic = [], []
    for line, after in zip(lines, lines[1:]):
        match = CELL_LINE.match(line)
        if not match or match.group(1) not in cells:
            continue
        if not after.lower().startswith(f".subckt {match.group(1).lower()} "):
            continue
        (extracted if match.group(2) else schematic).append(match.group(1))
    return extracted, schematic


def netlist_view(run, bench, folder):
    configuration = run.configuration
    extracted, schematic = read_cells(folder / "cells.spice", configuration.cells)
    for cell in extracted:
        run.simulated.setdefault(cell, set()).add("extracted")
    for cell in schematic:
        run.simulated.setdefault(cell, set()).add("schematic")
    if not extracted and not schematic:
        if bench not in CONFIGURED_VIEWS:
            raise DatasheetError(f"{folder / 'cells.spice'} lists no cell, and aalis/datasheet.py names no view "
                                 f"for the {bench} bench")
        return CONFIGURED_VIEWS[bench]
    schematic += [name for name in configuration.includes if name not in schematic + extracted]
    if extracted and schematic:
        view = "schematic, extracted " + ", ".join(extracted)
    else:
        view = "extracted" if extracted else "schematic"
    if bench in MODEL_BENCHES:
        view = f"model ({view})"
    return view


def bench_figures(folder):
    """Every name = number line of a run folder's logs, as lists of numbers by name."""
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no command.log or run.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                continue
    return figures


def single(figures, name, folder):
    found = figures.get(name, [])
    if len(found) != 1 or not math.isfinite(found[0]):
        raise DatasheetError(f"{folder}: {name} is printed {len(found)} times, or not as a number")
    return found[0]


# judging the rows

def expected_wheres(row, corners):
    names = row.corners or [corner["name"] for corner in corners]
    if row.at and row.samples:
        raise DatasheetError(f"row {row.name} has both samples and at, which aalis/datasheet.py does not read")
    if row.at:
        keys = sorted(row.at)
        combinations = [[]]
        for key in keys:
            options = row.at[key] if isinstance(row.at[key], list) else [row.at[key]]
            combinations = [done + [f"{key}={option:g}" if isinstance(option, (int, float)) else f"{key}={option}"]
                            for done in combinations for option in options]
        return [" ".join([name] + combination) for name in names for combination in combinations]
    if row.samples:
        return [f"{name} sample {sample}" for name in names for sample in range(1, row.samples + 1)]
    return list(names)


def margin_of(row, value):
    margins = []
    if row.maximum is not None:
        margins.append(row.maximum - value)
    if row.minimum is not None:
        margins.append(value - row.minimum)
    return min(margins)


def close(first, second):
    return math.isclose(first, second, rel_tol=1e-4, abs_tol=1e-9)


def judge(run, pending):
    configuration = run.configuration
    known = {row.name for row in configuration.rows}
    for name in run.values:
        if name not in known:
            raise DatasheetError(f"{run.directory}/spec/values.csv has row {name}, which {configuration.path} "
                                 f"and its includes do not define")
    views = {}
    results = []
    for row in configuration.rows:
        values = run.values.get(row.name, {})
        expected = expected_wheres(row, configuration.corners)
        for where, value in values.items():
            if where not in expected:
                raise DatasheetError(f"values.csv of {configuration.name} has {row.name} at {where}, which the "
                                     f"limits do not ask for")
            if value.unit != row.unit:
                raise DatasheetError(f"values.csv of {configuration.name} gives {row.name} in {value.unit!r}, "
                                     f"the limits in {row.unit!r}")
        result = Result(row=row, values=values, missing=[where for where in expected if where not in values],
                        pending=is_pending(pending, configuration, row.name))
        if values:
            seen = set()
            for where, value in values.items():
                folder = run_folder(run, row.bench, where)
                if folder not in views:
                    if not folder.is_dir():
                        raise DatasheetError(f"{folder} is missing, though values.csv gives {row.name} at {where}")
                    views[folder] = netlist_view(run, row.bench, folder)
                    if value.netlist == "layout" and "extracted" not in views[folder]:
                        raise DatasheetError(f"values.csv of {configuration.name} says {row.name} at {where} ran "
                                             f"on a layout, but {folder / 'cells.spice'} holds no extracted cell")
                seen.add(SETTLING_VIEW if row.figure in SETTLING_FIGURES else views[folder])
            result.view = "; ".join(sorted(seen))
            result.worst = min(values.values(), key=lambda value: margin_of(row, value.value))
            result.margin = margin_of(row, result.worst.value)
        result.status = status(result)
        check_report(run, result)
        results.append(result)
    return results


def status(result):
    if not result.values:
        return "not made"
    if result.margin < 0:
        text = "unmet, pending" if result.pending else "missed"
    elif result.missing:
        text = "not made at " + ", ".join(place(where) for where in result.missing)
    else:
        text = "met"
    return text + ", stretch" if result.row.stretch else text


def check_report(run, result):
    name = result.row.name
    reported = run.figures.get(f"spec.{name}")
    if result.worst is not None and isinstance(reported, (int, float)) and not close(reported, result.worst.value):
        raise DatasheetError(f"report.json of {run.configuration.name} gives {name} as {reported}, values.csv's "
                             f"worst is {result.worst.value}")
    item = run.items.get(name)
    if item in ("pass", "fail") and result.values:
        met = result.margin >= 0 and not result.missing
        if met != (item == "pass"):
            raise DatasheetError(f"report.json of {run.configuration.name} says {item} for {name}, values.csv "
                                 f"gives a worst margin of {result.margin} with {len(result.missing)} values missing")


# formatting

def number(value, digits=4):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e6:
        text = str(int(abs(value)))
    else:
        magnitude = math.floor(math.log10(abs(value)))
        text = f"{abs(value):.{max(digits - 1 - magnitude, 0)}f}"
    return (MINUS if value < 0 else "") + text


def limit_number(value):
    return (MINUS if value < 0 else "") + f"{abs(value):g}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(text, unit):
    return f"{text} {unit_text(unit)}" if unit else text


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{limit_number(row.minimum)} to {limit_number(row.maximum)}"
    elif row.maximum is not None:
        text = f"≤ {limit_number(row.maximum)}"
    else:
        text = f"≥ {limit_number(row.minimum)}"
    return with_unit(text, row.unit)


def conditions_text(conditions):
    parts = []
    for key, text in conditions.items():
        unit = AT_UNITS.get(key)
        shown = text.replace("-", MINUS)
        parts.append(f"{shown} {unit}" if key == "temp" else f"{key} {shown} {unit}" if unit else f"{key} {shown}")
    return ", ".join(parts)


def place(where):
    corner, _, rest = where.partition(" ")
    if rest.startswith("sample"):
        return f"{corner} {rest}"
    if rest:
        conditions = dict(pair.split("=", 1) for pair in rest.split())
        return f"{corner}, {conditions_text(conditions)}"
    return corner


def value_cell(result, corner):
    here = [value for value in result.values.values() if value.corner == corner]
    if not here:
        missing = [where for where in result.missing if where.split()[0] == corner]
        return "not made" if missing else ""
    worst = min(here, key=lambda value: margin_of(result.row, value.value))
    text = number(worst.value)
    if worst.sample:
        text += f" (sample {worst.sample} of {len(here)})"
    if worst.conditions:
        text += f" at {conditions_text(worst.conditions)}"
    return text


def margin_cell(result):
    if result.worst is None:
        return ""
    return f"{with_unit(number(result.margin), result.row.unit)} at {result.worst.corner}"


def view_phrase(view):
    if view.startswith("model (") and view.endswith(")"):
        view = view[len("model ("):-1]
    if view.startswith("schematic, extracted "):
        return "the schematics with the extracted " + view[len("schematic, extracted "):]
    return {"schematic": "the schematics", "extracted": "the extracted netlists"}.get(view, view)


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            text = str(cell).replace("\n", " ").strip()
            marker = "   * - " if index == 0 else "     - "
            lines.append((marker + text).rstrip())
    return lines + [""]


def heading(text, underline):
    return [text, underline * len(text), ""]


def paragraph(text):
    return [text, ""]


# project files

def readme_diagram(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    match = re.search(r"^```\n(.*?)^```", path.read_text(), re.S | re.M)
    if not match:
        raise DatasheetError(f"{path} has no block diagram")
    return match.group(1).rstrip("\n").splitlines()


def subckt_ports(lines, name):
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise DatasheetError(f"no .subckt {name}")


def top_level(path):
    from aalis.spice import netlist_lines

    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = netlist_lines(path.read_text())
    ports = subckt_ports(lines, "pll")
    blocks = {}
    instances = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        subckt, nodes = nodes[-1], nodes[:-1]
        if subckt == "cparasitic":
            continue
        instances.append(subckt)
        for node in nodes:
            blocks.setdefault(node, [])
            if subckt not in blocks[node]:
                blocks[node].append(subckt)
    return ports, blocks, list(dict.fromkeys(instances))


def pin_groups(ports):
    groups = {}
    for port in ports:
        match = re.match(r"^([a-z_]*[a-z])(\d+)$", port)
        base = match.group(1) if match and match.group(1) in PINS and port not in PINS else port
        groups.setdefault(base, []).append(port)
    return groups


def connects(blocks, every):
    if set(every) <= set(blocks):
        return "every block"
    left = [block for block in every if block not in blocks]
    if len(left) <= 2 and len(blocks) > 4:
        return "every block but " + " and ".join(left)
    return ", ".join(blocks)


def list_table_after(text, title, source):
    """Rows of the first list-table under a section title of an rst file."""
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        if line.strip() == title and re.fullmatch(r"([-=~^])\1+", lines[index + 1].strip() or "x"):
            break
    else:
        raise DatasheetError(f"{source} has no section {title}")
    start = next((number for number in range(index, len(lines)) if lines[number].startswith(".. list-table::")),
                 None)
    if start is None:
        raise DatasheetError(f"{source} has no table under {title}")
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   "):
            break
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise DatasheetError(f"{source}: the table under {title} can't be parsed")
    return rows


def controller_ports(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    header = re.search(r"module\s+controller\s*\((.*?)\);", path.read_text(), re.S)
    if not header:
        raise DatasheetError(f"{path} has no module controller")
    ports = []
    for match in re.finditer(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header.group(1)):
        width = int(match.group(2)) - int(match.group(3)) + 1 if match.group(2) else 1
        ports.append((match.group(4), match.group(1), width))
    if not ports:
        raise DatasheetError(f"{path}: the ports of controller can't be parsed")
    return ports


# sections

def description(runs, drawn):
    text = list(DESCRIPTION)
    blocks = ("Each analog block is one subcircuit in circuits/, and circuits/pll.sp connects them with estimated "
              "wire loads.")
    for cell in drawn:
        ways = set().union(*(run.simulated.get(cell, set()) for run in runs))
        blocks += f" The {cell} is also drawn"
        if ways == {"extracted"}:
            blocks += ", and every bench of the runs below that holds it simulates its capacitance-only extraction"
        blocks += "."
    text.append(blocks + " The controller is synthesisable SystemVerilog in rtl/.")
    lines = []
    for item in text:
        lines += paragraph(item)
    return lines


def pins_section(root, configuration):
    corners = configuration.corners
    typical = next((corner for corner in corners if corner["name"] == "tt"), corners[0])
    ports, blocks, every = top_level(root / "circuits" / "pll.sp")
    groups = pin_groups(ports)
    unknown = [name for name in groups if name not in PINS]
    if unknown:
        raise DatasheetError(f"circuits/pll.sp has ports that aalis/datasheet.py does not describe: {unknown}")
    absent = [name for name in PINS if name not in groups]
    if absent:
        raise DatasheetError(f"aalis/datasheet.py describes pins that circuits/pll.sp lacks: {absent}")
    rows = []
    for base, members in groups.items():
        direction, supply, function = PINS[base]
        if direction in ("supply", "ground"):
            level = corner_value(typical, supply)
            supply = f"{limit_number(level if level is not None else float(supply))} V"
        reached = []
        for member in members:
            reached += [block for block in blocks.get(member, []) if block not in reached]
        rows.append([", ".join(members), direction, supply, connects(reached, every), function])
    lines = heading("Pins", "-")
    lines += heading("Analog top level", "~")
    lines += paragraph("The analog top level is the subcircuit pll in circuits/pll.sp. Every control input and "
                       "logic output swings between vss and the supply given, and the blocks column lists the "
                       "subcircuits that the pin reaches. Supply pins give their typical level.")
    lines += table(["Pin", "Direction", "Supply", "Blocks", "Function"], rows, [18, 10, 10, 24, 38])

    ports = controller_ports(root / "rtl" / "controller.sv")
    declared = {name: (direction, width) for name, direction, width in ports}
    doc = root / "doc" / "controller.rst"
    if not doc.is_file():
        raise DatasheetError(f"{doc} is missing")
    rows, described = [], []
    for cells in list_table_after(doc.read_text(), "Ports", doc)[1:]:
        names = [name.strip() for name in cells[0].split(",")]
        stray = [name for name in names if name not in declared]
        if stray:
            raise DatasheetError(f"doc/controller.rst describes ports that rtl/controller.sv lacks: {stray}")
        directions = {declared[name][0] for name in names}
        widths = {declared[name][1] for name in names}
        if len(directions) > 1 or len(widths) > 1:
            raise DatasheetError(f"doc/controller.rst groups ports of different kinds: {names}")
        width = str(widths.pop()) + (" each" if len(names) > 1 else "")
        rows.append([", ".join(names), directions.pop(), width, cells[-1]])
        described += names
    undescribed = [name for name in declared if name not in described]
    if undescribed:
        raise DatasheetError(f"doc/controller.rst gives no function for the controller ports {undescribed}")
    lines += heading("Controller", "~")
    lines += paragraph("The controller is the module controller in rtl/controller.sv. It is mapped to the kit's "
                       "sg13g2 standard cells and runs from vdd, and every port below is a vdd logic signal. Its "
                       "reference clock port ref_clk connects to the top-level net ref.")
    if "enable" in groups and "bias_enable" in declared and "vco_enable" in declared:
        lines += paragraph("Drive the top level's enable from bias_enable and leave vco_enable unconnected. "
                           "bias_ok cannot rise while enable is low, so with vco_enable on enable the controller "
                           "waits in its bias state.")
    lines += table(["Port", "Direction", "Width", "Function"], rows, [18, 10, 8, 64])
    return lines


def registers_section(root):
    doc = root / "doc" / "controller.rst"
    if not doc.is_file():
        raise DatasheetError(f"{doc} is missing")
    rows = list_table_after(doc.read_text(), "Registers", doc)
    lines = heading("Registers", "-")
    lines += paragraph("The registers sit on the controller's synchronous bus. A write takes write, address and "
                       "write_data on one rising edge of ref_clk. A read takes read and address on one rising "
                       "edge, and read_data holds the value from that edge on. Unused addresses read as zero and "
                       "ignore writes.")
    lines += table(rows[0], rows[1:], [10, 12, 30, 12, 36])
    return lines


def corner_value(corner, key):
    if key in ("vdd", "temp"):
        return corner.get(key)
    return corner.get("params", {}).get(key)


def conditions_section(configuration):
    corners = configuration.corners
    typical = next((corner for corner in corners if corner["name"] == "tt"), corners[0])
    lines = heading("Operating conditions", "-")
    ranges = []
    for key in ("vcc", "vdd"):
        levels = [corner_value(corner, key) for corner in corners if corner_value(corner, key) is not None]
        if levels:
            ranges.append(f"{key} of {limit_number(corner_value(typical, key))} V ({limit_number(min(levels))} "
                          f"to {limit_number(max(levels))} V)")
    temperatures = [corner["temp"] for corner in corners if "temp" in corner]
    text = "The IP runs from " + " and ".join(ranges) + "."
    if temperatures:
        text += (f" The temperature ranges from {limit_number(min(temperatures))} to "
                 f"{limit_number(max(temperatures))} °C.")
    lines += paragraph(text)
    lines += paragraph("Every row of the specification is judged at the corners below, where the kit's MOS, npn, "
                       "resistor and capacitor models each take their own corner.")
    rows = [[corner["name"], corner.get("process", ""), corner.get("hbt", "typical"), corner.get("res", "typical"),
             corner.get("cap", "typical"), f"{limit_number(corner.get('temp', 25))} °C",
             f"{limit_number(corner['vdd'])} V" if "vdd" in corner else "",
             f"{limit_number(corner_value(corner, 'vcc'))} V" if corner_value(corner, "vcc") is not None else ""]
            for corner in corners]
    crossings = []
    for row in configuration.rows:
        if row.at:
            for where in expected_wheres(row, corners):
                if where not in crossings:
                    crossings.append(where)
    for where in crossings:
        name, _, rest = where.partition(" ")
        corner = next(corner for corner in corners if corner["name"] == name)
        conditions = dict(pair.split("=", 1) for pair in rest.split())
        temperature = float(conditions.get("temp", corner.get("temp", 25)))
        side = "hot" if temperature > typical.get("temp", 25) else "cold" if temperature < typical.get("temp", 25) \
            else name
        rows.append([f"{side} supply crossing", corner.get("process", ""), corner.get("hbt", "typical"),
                     corner.get("res", "typical"), corner.get("cap", "typical"),
                     f"{conditions.get('temp', corner.get('temp', 25))} °C".replace("-", MINUS),
                     f"{conditions.get('vdd', corner.get('vdd', ''))} V",
                     f"{conditions.get('vcc', corner_value(corner, 'vcc'))} V"])
    lines += table(["Corner", "MOS", "npn", "Resistors", "Capacitors", "Temperature", "vdd", "vcc"], rows)
    if crossings:
        lines += paragraph("The crossings put each supply at one end of its range and the other at the opposite "
                           "end. Only the rows that name them are run there.")
    sampled = sorted({row.samples for row in configuration.rows if row.samples})
    if sampled:
        counts = " or ".join(str(count) for count in sampled)
        lines += paragraph(f"Rows with mismatch run {counts} samples with fixed seeds at each of their corners.")
    return lines


def runs_section(runs):
    lines = paragraph("Every figure in the tables below comes from the last signoff run of each configuration in "
                      "signoff/, as left in its report.json, spec/values.csv and the benches' logs. Only SIGNOFF "
                      "PASS is signed off. SIGNOFF OPEN means that everything that failed stands in "
                      "signoff/pending.")
    rows = []
    for run in runs:
        checks = ", ".join(f"{name} {state}" for name, state in run.checks.items() if state != "n/a")
        rows.append([run.configuration.path, f"SIGNOFF {run.verdict}", run.date, run.version, checks])
    lines += table(["Configuration", "Verdict", "Report written", "signoff", "Checks judged"], rows,
                   [22, 16, 14, 10, 38])
    not_run = [f"{run.configuration.name}: {', '.join(run.not_run)}" for run in runs if run.not_run]
    if not_run:
        lines += paragraph("Checks that these runs did not run: " + "; ".join(not_run) + ".")
    lines += paragraph("The netlist column says what each figure was simulated on. A schematic is the block's "
                       "subcircuit in circuits/ with junction areas and estimated wire loads. An extracted block "
                       "is the capacitance-only extraction of its layout. A model figure comes from the "
                       "phase-domain model, whose parameters come from transistor runs on the netlist given. RTL "
                       "is the controller's SystemVerilog in a logic simulator.")
    lines += paragraph("A row with mismatch gives the worst of its samples at each corner. The least margin is "
                       "the distance of the worst value inside its limit, negative when it is outside.")
    return lines


def results_tables(run, results, main=True):
    configuration = run.configuration
    names = [corner["name"] for corner in configuration.corners]
    lines = []
    benches = [bench for bench in BENCHES if any(result.row.bench == bench for result in results)]
    benches += [result.row.bench for result in results if result.row.bench not in benches]
    for bench in dict.fromkeys(benches):
        made = [result for result in results if result.row.bench == bench and result.values]
        if not made:
            continue
        title, about = BENCHES.get(bench, (bench, ""))
        where = f"{bench} bench" if main else f"{bench} bench of {configuration.name}"
        lines += heading(f"{title} ({where})", "^")
        if about:
            lines += paragraph(about)
        rows = [[f"{result.row.about} ({result.row.name})", limit_text(result.row)]
                + [value_cell(result, name) for name in names]
                + [margin_cell(result), result.status, result.view] for result in made]
        lines += table(["Figure (row)", "Limit"] + names + ["Least margin", "Status", "Netlist"], rows,
                       [30, 9] + [10] * len(names) + [11, 9, 11])
        if bench == "model" and main:
            lines += bandwidth_paragraph(run, made, names)
    return lines


def bandwidth_paragraph(run, made, names):
    """What loop bandwidth means, with the closed-loop -3 dB range that the model bench prints at each corner."""
    ranges = []
    for corner in corners_with_values(names, made):
        folder = run_folder(run, "model", corner)
        figures = bench_figures(folder)
        low = single(figures, "closed_loop_3db_min_mhz", folder)
        high = single(figures, "closed_loop_3db_max_mhz", folder)
        ranges.append(f"{number(low, 3)} to {number(high, 3)} MHz at {corner}")
    return paragraph("Loop bandwidth is the open-loop unity-gain frequency, and the phase margin is read there. The "
                     "closed-loop " + MINUS + "3 dB frequency, the corner of the jitter transfer, is higher: over "
                     "bands, tuning segments and N at the reset pump code the model bench gives "
                     + ", ".join(ranges) + ".")


def corners_with_values(names, results):
    """The corners, in the configuration's order, at which any of the results holds a value."""
    return [name for name in names
            if any(value.corner == name for result in results for value in result.values.values())]


def open_section(runs, judged):
    lines = []
    unmet = [(run, result) for run, results in zip(runs, judged) for result in results
             if result.values and result.pending and result.margin < 0]
    if unmet:
        lines += heading("Unmet rows", "~")
        lines += paragraph("These rows are missed in the runs above and stand in signoff/pending, so they are "
                           "unmet.")
        rows = [[f"{run.configuration.name}: {result.row.name}", result.row.about, limit_text(result.row),
                 f"{with_unit(number(result.worst.value), result.row.unit)} at {place(result.worst.where)}",
                 margin_cell(result)] for run, result in unmet]
        lines += table(["Row", "Figure", "Limit", "Worst", "Margin"], rows, [22, 34, 12, 18, 14])
    absent = [(run, result) for run, results in zip(runs, judged) for result in results
              if not result.values or result.missing]
    if absent:
        lines += heading("Rows not made", "~")
        lines += paragraph("The runs above hold no value for these rows of the specification, or for some of their "
                           "corners, so they are not met there.")
        rows = []
        for run, result in absent:
            if result.values:
                reason = "No value at " + ", ".join(place(where) for where in result.missing) + "."
            elif result.row.bench not in run.configuration.benches:
                reason = f"{run.configuration.path} has no {result.row.bench} bench."
            elif not (run.directory / "spec" / result.row.bench).is_dir():
                reason = f"The runs hold no {result.row.bench} bench run."
            else:
                reason = f"The {result.row.bench} bench gave no value."
            reason += " The row stands in signoff/pending." if result.pending else ""
            rows.append([f"{run.configuration.name}: {result.row.name}", result.row.about, limit_text(result.row),
                         reason])
        lines += table(["Row", "Figure", "Limit", "Why"], rows, [22, 38, 12, 28])
    return lines


def other_pending(keys):
    others = [key for key in keys if ":" not in key]
    if not others:
        return []
    return paragraph("signoff/pending also holds entries that are not rows of the specification: "
                     + ", ".join(others) + ".")


def jitter_section(run, results):
    configuration = run.configuration
    lines = heading("Jitter by source", "-")
    rows_with_jitter = [result for result in results if result.row.figure == "model.jitter_ps" and result.values]
    if not rows_with_jitter:
        return lines + paragraph("The runs hold no jitter figure from the model bench.")
    corners = corners_with_values([corner["name"] for corner in configuration.corners], rows_with_jitter[:1])
    columns = {}
    for corner in corners:
        folder = run_folder(run, "model", corner)
        figures = bench_figures(folder)
        log = (folder / "command.log").read_text(errors="replace")
        if "estimate" not in log or "reference source is excluded" not in log:
            raise DatasheetError(f"{folder / 'command.log'} does not say that its jitter is an estimate with the "
                                 f"reference source excluded")
        columns[corner] = {name: single(figures, name, folder) for name, _ in JITTER_SOURCES}
        columns[corner]["jitter_n"] = single(figures, "jitter_n", folder)
        listed = rows_with_jitter[0].values[corner].value
        if not close(listed, columns[corner]["jitter_ps"]):
            raise DatasheetError(f"{folder / 'command.log'} gives jitter_ps = {columns[corner]['jitter_ps']}, "
                                 f"values.csv {listed}")
    view = rows_with_jitter[0].view
    lines += paragraph("Random jitter is an estimate from simulated sensitivities and device noise, not a transient "
                       "measurement, and the reference source is excluded. The model bench takes the oscillator's "
                       "impulse sensitivity from charge kicks in one transient and the device noise from .noise "
                       "at bias points of the cycle, weights the pump's noise by its on-time and the dividers' and "
                       "output path's noise by each stage's slew, and integrates each source through the closed "
                       "loop from 10 kHz to 62.5 MHz at the reset pump code.")
    lines += paragraph(f"The figures are in ps rms from the model bench of {configuration.path} at each corner, "
                       f"on parameters from {view_phrase(view)}, at the worse of N = 31 and 32.")
    rows = [[label] + [number(columns[corner][name]) for corner in corners] for name, label in JITTER_SOURCES]
    rows.append(["N"] + [number(columns[corner]["jitter_n"]) for corner in corners])
    lines += table(["Source"] + corners, rows, [52] + [16] * len(corners))
    return lines


def power_section(run):
    configuration = run.configuration
    names = [corner["name"] for corner in configuration.corners]
    rows = []
    for bench, figure, scale, label in POWER:
        cells = []
        for corner in names:
            folder = run_folder(run, bench, corner)
            if bench not in configuration.benches or not folder.is_dir():
                cells.append("")
                continue
            figures = bench_figures(folder)
            cells.append(number(single(figures, figure, folder) * scale) if figure in figures else "")
        if any(cells):
            rows.append([label, bench] + cells)
    # the flow times slow and fast libraries, not the analog corners, so its power stands apart
    controller = []
    folder = run_folder(run, "flow", names[0])
    if "flow" in configuration.benches and folder.is_dir():
        figures = bench_figures(folder)
        if "power_mw" in figures:
            controller = paragraph(f"The controller draws {number(single(figures, 'power_mw', folder))} mW at "
                                   "125 MHz, as the flow's report_power gives it on the routed design with the fast "
                                   "library (1.32 V, -40 °C), fb at 161 MHz and the default switching activity "
                                   "(flow bench).")
    lines = heading("Power by block", "-")
    if not rows:
        return lines + paragraph("No analog bench of the runs printed a power figure.") + controller
    text = ("Power in mW as the benches of the runs above printed it, each block in its own bench with its loads, "
            "so the blocks do not add up to the whole IP. The whole IP's power at tt is the row power of the "
            "specification.")
    if any(not cell for row in rows for cell in row[2:]):
        text += " A blank cell is a corner where the bench printed no power."
    lines += paragraph(text)
    lines += table(["Block", "Bench"] + names, rows, [46, 10] + [12] * len(names))
    return lines + controller


def area_section(runs, main, cells):
    lines = heading("Area by block", "-")
    rows, drawn = [], []
    for run in runs:
        for key, value in run.figures.items():
            match = re.fullmatch(r"(\w+)\.area_um2", key)
            if match and isinstance(value, (int, float)):
                drawn.append(match.group(1))
                wiring = run.figures.get(f"{match.group(1)}.wiring_fF")
                note = f"drawn, {key} in the report of {run.configuration.path}"
                if isinstance(wiring, (int, float)):
                    note += f", with {number(wiring)} fF of extracted wiring capacitance"
                rows.append([match.group(1), number(round(value, 1), 5), note])
    flow = run_folder(main, "flow", "tt")
    cell_count = None
    if "flow" in main.configuration.benches and flow.is_dir():
        figures = bench_figures(flow)
        if "core_area_um2" in figures:
            note = f"core area from the flow bench of {main.configuration.path}"
            if "cell_count" in figures:
                cell_count = single(figures, "cell_count", flow)
                note += f", {number(cell_count)} cells"
            rows.append(["controller", number(round(single(figures, "core_area_um2", flow), 1), 5), note])
            drawn.append("controller")
    if rows:
        lines += table(["Block", "Area (µm²)", "From"], rows, [18, 14, 68])
    undrawn = [cell for cell in cells if cell not in drawn]
    if undrawn:
        lines += paragraph(f"The other blocks ({', '.join(undrawn)}) are not drawn yet, so they have no area.")
    if "controller" not in drawn:
        text = "The controller has no placed area in these runs, because they hold no flow bench."
        logic = run_folder(main, "logic", "tt")
        if logic.is_dir():
            figures = bench_figures(logic)
            if "cells" in figures:
                text += (f" The logic bench's synthesis maps it to {number(single(figures, 'cells', logic))} "
                         f"sg13g2 standard cells.")
        lines += paragraph(text)
    return lines


# plots, each with the run that made it and, where the runs hold its data, a redraw to compare

def redraw_lock(run, output):
    from aalis.plots import lock_transient

    lock_transient(run_folder(run, "loop", "tt"), output, "tt")


def redraw_phase_noise(run, output):
    from aalis.noise import draw

    draw(run_folder(run, "model", "tt") / "phase_noise.csv", output)


def redraw_tuning(run, output):
    from benches.vco import draw

    draw(run_folder(run, "vco", "tt") / "tuning.csv", output)


PLOTS = {
    "tuning_tt.png": ("Tuning curves of the sixteen bands at tt from a vco bench run on the schematic oscillator with "
                      "the extracted prescaler and divide_by_two as loads and the bias cell, drawn by python3 -m benches.vco "
                      "--plot from the run's tuning.csv.", "vco bench", redraw_tuning),
    "lock_tt.png": ("Lock transient at tt, the phase error at each fb edge and vtune in the loop bench's settling "
                    "run (transistor detector, pump, filter and bias cell with a behavioural oscillator and "
                    "divider), drawn by make plots.", "loop bench", redraw_lock),
    "phase_noise_tt.png": ("Phase noise at the oscillator by source at 4.000 GHz (N = 32) from the model bench at "
                           "tt, an estimate from simulated sensitivities and device noise with the reference "
                           "source excluded, drawn by make noise CORNER=tt (python3 -m aalis.noise --plot).",
                           "model bench", redraw_phase_noise),
    "prescaler_layout.png": ("The prescaler's layout, drawn by make prescaler-plot (layout/plot.py in KLayout) "
                             "from build/prescaler.gds, which layout/prescaler.py writes with the kit's npn13G2 "
                             "and rppd PCells.", None, None),
    "loop_full.png": ("Phase error of the whole loop on transistors after a 1 ns step, beside the linear model, at "
                      "each corner recorded by make loop-full. doc/loop_full.rst gives each record's date and "
                      "commit. These runs are not signoff runs.", None, None),
}

# sizing tables of make tables, which signoff sim runs on tables/tables.toml at each corner (make test runs it)
TABLE_PLOTS = {
    "table_mos_gm_id.png": "gm/ID of sg13_lv_nmos and sg13_lv_pmos against current density",
    "table_mos_ft.png": "Transit frequency of sg13_lv_nmos and sg13_lv_pmos against gm/ID",
    "table_mos_gain.png": "Intrinsic gain of sg13_lv_nmos and sg13_lv_pmos against gm/ID",
    "table_npn13g2_ft.png": "Transit frequency of npn13G2 against collector current density",
    "table_cml_delay.png": "CML gate delay against tail current",
}
PLOTS.update({name: (f"{title} at tt, ss and ff, from the sweeps of make tables (signoff sim of tables/tables.toml "
                     f"on the kit's devices at each corner, which make test runs), drawn by python3 -m aalis.tables plot.",
                     None, None) for name, title in TABLE_PLOTS.items()})


def plot_origin(run, path, bench, redraw):
    with tempfile.TemporaryDirectory() as directory:
        output = Path(directory) / path.name
        try:
            redraw(run, output)
        except Exception as error:
            return f"It could not be compared with the runs above ({error})."
        if output.read_bytes() == path.read_bytes():
            return f"It was drawn from the {bench} of the runs above ({run.configuration.path})."
    return f"It comes from another run than those above, whose {bench} gives a different plot when redrawn."


def plots_section(root, main):
    directory = root / "doc" / "plots"
    found = sorted(path.name for path in directory.glob("*.png"))
    unknown = [name for name in found if name not in PLOTS]
    if unknown:
        raise DatasheetError(f"doc/plots holds {', '.join(unknown)}, for which aalis/datasheet.py has no caption "
                             f"naming the run that made it")
    lines = heading("Plots", "-")
    for name in PLOTS:
        path = directory / name
        if not path.is_file():
            continue
        caption, bench, redraw = PLOTS[name]
        if redraw:
            caption += " " + plot_origin(main, path, bench, redraw)
        lines += [f".. figure:: plots/{name}", "   :width: 100%", "", f"   {caption}", ""]
    return lines


# the document

def collect(root, runs_directory):
    """Every configuration's run, judged row by row, and the pending list."""
    pending = read_pending(root / "signoff" / "pending")
    runs = [read_run(configuration, runs_directory) for configuration in configurations(root)]
    return runs, [judge(run, pending) for run in runs], pending


def document(root, runs_directory):
    runs, judged, pending = collect(root, runs_directory)
    if runs[0].configuration.name != MAIN:
        raise DatasheetError(f"signoff/ has no configuration named {MAIN}")
    main = runs[0]
    drawn = [key.split(".")[0] for run in runs for key in run.figures if key.endswith(".area_um2")]

    lines = [".. generated by make datasheet from aalis/datasheet.py and the last signoff runs, never edited by hand",
             ""]
    lines += heading("AALIS datasheet", "=")
    lines += description(runs, drawn)
    lines += heading("Block diagram", "-")
    lines += ["::", ""] + ["   " + line if line else "" for line in readme_diagram(root / "README.md")] + [""]
    lines += pins_section(root, main.configuration)
    lines += registers_section(root)
    lines += conditions_section(main.configuration)
    lines += heading("Results", "-")
    lines += runs_section(runs)
    if any(row.name.startswith("lv_max") for row in main.configuration.rows):
        lines += paragraph("The lv_max rows give the largest voltage between two terminals of any sg13_lv device of "
                           "the bench's blocks over its runs.")
    for run, results in zip(runs, judged):
        lines += heading(f"{run.configuration.name} ({run.configuration.path})", "~")
        lines += results_tables(run, results, run is main)
    lines += open_section(runs, judged)
    lines += other_pending(pending)
    lines += jitter_section(main, judged[0])
    lines += power_section(main)
    lines += area_section(runs, main, main.configuration.cells)
    lines += plots_section(root, main)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def write(text, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=output.parent, prefix=".datasheet", delete=False) as handle:
        handle.write(text)
    os.replace(handle.name, output)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalis.datasheet",
                                     description="write the reference manual from the last signoff runs")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the folder that holds build/signoff's NAME/ runs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--root", type=Path, default=ROOT, help=argparse.SUPPRESS)
    options = parser.parse_args(arguments)
    try:
        text = document(options.root, options.runs)
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    write(text, options.output)
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
