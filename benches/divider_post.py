import os
import re
import sys
from pathlib import Path

import numpy as np

from aalis.measure import MeasurementError
from aalis.oscillator import subckt_devices
from aalis.pump import over_limit
from aalis.spice import SimulationError, emit

DECK = "run.sp"
NETLIST = "cells.spice"
TABLES = "divider_case*.raw"
CASES = 4
LV_CELLS = ("cml_to_cmos", "cmos_to_cml", "counters")
NPN_CELLS = ("prescaler", "cml_to_cmos", "cmos_to_cml")


def read_raw(path):
    """Time and {node: waveform} of an ngspice binary raw file holding one real analysis.

    Node names are in lower case and without v( ); branch currents and inner model nodes are kept
    under their own names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    if fields.get("Flags") != "real":
        raise SimulationError(f"{path} holds {fields.get('Flags')!r} data, not one real analysis")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
        names = [header[start + index].split()[1].lower() for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise SimulationError(f"{path} has a garbled header") from None
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != 8 * count * points:
        raise SimulationError(f"{path} holds {len(body)} bytes, not {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if names[0] != "time" or np.any(np.diff(values[:, 0]) < 0):
        raise SimulationError(f"{path} has no rising time axis")
    waves = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match.group(1) if match else name] = values[:, index]
    return values[:, 0], waves


def instances(deck, cells):
    """{cell: (instance, outside nodes)} for the one instance of each cell in a deck."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] in cells:
            if words[-1] in found:
                raise SimulationError(f"the deck holds {words[-1]} twice")
            found[words[-1]] = (words[0].lower(), [word.lower() for word in words[1:-1]])
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise SimulationError(f"the deck holds no instance of {', '.join(missing)}")
    return found


def devices(netlist, deck, cells, kind):
    """(cell, device, nodes) of every lv MOS (kind 'lv') or npn (kind 'npn') of the cells, named as the deck's tables name them."""
    placed = instances(deck, cells)
    found = []
    for cell in cells:
        instance, outside = placed[cell]
        ports, members = subckt_devices(netlist, cell)
        if len(ports) != len(outside):
            raise SimulationError(f"{instance} has {len(outside)} nodes, {cell} has {len(ports)} ports")
        connections = dict(zip((port.lower() for port in ports), outside))
        for device, model, nodes in members:
            wanted = model.startswith("sg13_lv") if kind == "lv" else model == "npn13G2"
            if wanted:
                named = [node.lower() for node in nodes]
                found.append((cell, device, ["0" if node in ("0", "gnd") else connections.get(node, f"{instance}.{node}")
                                            for node in named]))
    return found


def largest_vce(t, waves, npn):
    """Largest collector-emitter voltage of any npn, with the device that sets it."""
    worst, where = -np.inf, ""
    for cell, device, (collector, _base, emitter, _bulk) in npn:
        try:
            wave = [np.zeros(t.size) if node == "0" else waves[node] for node in (collector, emitter)]
        except KeyError as missing:
            raise MeasurementError(f"node {missing.args[0]} was not saved") from None
        value = float(np.max(wave[0] - wave[1]))
        if value > worst:
            worst, where = value, f"{cell}.{device}"
    if not npn:
        raise MeasurementError("no npn to measure")
    return worst, where


def stress(directory, pattern, cases, lv_cells, npn_cells):
    """Largest lv terminal pair voltage and npn vce over every table of a run, with where they occur."""
    directory = Path(directory)
    tables = sorted(directory.glob(pattern))
    if len(tables) != cases:
        raise SimulationError(f"{len(tables)} tables match {pattern} in {directory}, {cases} expected")
    netlist = (directory / NETLIST).read_text()
    deck = (directory / DECK).read_text()
    lv = devices(netlist, deck, lv_cells, "lv")
    npn = devices(netlist, deck, npn_cells, "npn") if npn_cells else []
    if not lv:
        raise MeasurementError("no lv device to measure")
    result = {"lv_max_v": (-np.inf, ""), "npn_vce_max_v": (-np.inf, "")}
    for table in tables:
        t, waves = read_raw(table)
        voltage, device, _ = over_limit(t, waves, lv, t[0], t[-1])
        if voltage > result["lv_max_v"][0]:
            result["lv_max_v"] = (voltage, f"{device} in {table.name}")
        if npn:
            vce, device = largest_vce(t, waves, npn)
            if vce > result["npn_vce_max_v"][0]:
                result["npn_vce_max_v"] = (vce, f"{device} in {table.name}")
    if not npn:
        del result["npn_vce_max_v"]
    return result


def main(pattern=TABLES, cases=CASES, lv_cells=LV_CELLS, npn_cells=NPN_CELLS):
    try:
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError:
        sys.exit("SIGNOFF_DIR is not set: run this script through signoff")
    try:
        result = stress(directory, pattern, cases, lv_cells, npn_cells)
    except (SimulationError, MeasurementError, OSError) as problem:
        sys.exit(f"stress scan: {problem}")
    for name, (value, where) in result.items():
        print(f"{name.removesuffix('_v')} set by {where}")
        emit(name, value)


if __name__ == "__main__":
    main()
