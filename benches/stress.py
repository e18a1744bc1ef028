import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from aalis.measure import MeasurementError
from aalis.oscillator import stress_nodes, subckt_devices
from aalis.pump import over_limit
from aalis.spice import SimulationError, emit

TABLE = "stress.txt"
NPN_RATING = 1.6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def seconds(word):
    """A SPICE number such as 6.25p or 203u."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", word.lower())
    if match is None:
        raise SimulationError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def stop_time(deck):
    """Stop time of the deck's transient."""
    found = re.findall(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)", deck)
    if len(found) != 1:
        raise SimulationError(f"the deck holds {len(found)} transients, 1 expected")
    return seconds(found[0])


def instances(deck, block):
    """(instance, nodes) of every instance of block in the deck."""
    found = []
    for line in deck.splitlines():
        words = re.split(r"\s[$;]", line)[0].split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1] == block:
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]]))
    if not found:
        raise SimulationError(f"the deck holds no instance of {block}")
    return found


def devices(netlist, deck, blocks):
    """(instance, device, nodes) of the lv MOS and of the npn devices of blocks, named as the deck's vectors."""
    mos, npn = [], []
    for block in blocks:
        ports, _ = subckt_devices(netlist, block)
        for instance, nodes in instances(deck, block):
            if len(nodes) != len(ports):
                raise SimulationError(f"{instance} has {len(nodes)} nodes, {block} has {len(ports)} ports")
            block_mos, block_npn = stress_nodes(netlist, instance, block, dict(zip(ports, nodes)))
            mos += [(instance, device, terminals) for device, terminals in block_mos]
            npn += [(instance, device, terminals) for device, terminals in block_npn]
    return mos, npn


def read_table(path, stop):
    """Time and named node voltages of a wrdata table written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as table:
        names = table.readline().split()
    if len(names) < 2 or names[0] != "time":
        raise SimulationError(f"{path} has no header of vector names")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1]:.6g} s, short of {stop:.6g} s: the run stopped early")
    waves = {}
    for name, column in zip(names[1:], data[:, 1:].T):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        waves[match[1] if match else name.lower()] = column
    return time, waves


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


def npn_vce(time, waves, npn):
    """Largest collector-emitter voltage of each npn, largest first."""
    zero = np.zeros(time.size)
    peaks = []
    for instance, device, (collector, _base, emitter, _bulk) in npn:
        try:
            vce = (zero if collector == "0" else waves[collector]) - (zero if emitter == "0" else waves[emitter])
        except KeyError as missing:
            raise MeasurementError(f"node {missing.args[0]} was not saved") from None
        peaks.append((float(np.max(vce)), f"{instance}.{device}"))
    return sorted(peaks, reverse=True)


def figures(tables, netlist, deck, blocks):
    """lv_max_v over the lv devices of blocks and npn_vce_max_v over their npn devices, each where there are any.

    tables are wrdata text tables of one transient, each checked to the deck's stop time, or ngspice
    binary raw files of several. Also returns the device that sets lv_max_v and every npn above its
    rating."""
    mos, npn = devices(netlist, deck, blocks)
    if not mos and not npn:
        raise SimulationError(f"{', '.join(blocks)} hold no lv or npn device")
    lv, lv_where, peaks = -np.inf, "", []
    for table in tables:
        if Path(table).suffix == ".raw":
            time, waves = read_raw(table)
        else:
            time, waves = read_table(table, stop_time(deck))
        if mos:
            value, where, _ = over_limit(time, waves, mos, time[0], time[-1])
            if value > lv:
                lv, lv_where = value, f"{where} in {Path(table).name}"
        if npn:
            peaks += [(vce, f"{device} in {Path(table).name}") for vce, device in npn_vce(time, waves, npn)]
    result, notes = {}, []
    if mos:
        result["lv_max_v"] = lv
        notes.append(f"largest lv voltage {lv:.3f} V at {lv_where}")
    if npn:
        peaks.sort(reverse=True)
        result["npn_vce_max_v"] = peaks[0][0]
        notes += [f"npn above {NPN_RATING} V: {device} at {vce:.3f} V" for vce, device in peaks if vce > NPN_RATING]
    return result, notes


def tables(directory, pattern, count):
    """The run's tables that match pattern, which must number count."""
    found = sorted(Path(directory).glob(pattern))
    if len(found) != count:
        raise SimulationError(f"{len(found)} tables match {pattern} in {directory}, {count} expected")
    return found


def main():
    parser = argparse.ArgumentParser(description="largest lv device voltage and npn vce of a deck bench's blocks")
    parser.add_argument("deck")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--tables", default=TABLE, help="the run's tables, a glob pattern")
    parser.add_argument("--count", type=int, default=1, help="how many tables the pattern must match")
    arguments = parser.parse_args()
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set: run this script through signoff")
    try:
        netlist = netlist_path.read_text()
        deck = Path(arguments.deck).read_text()
        found = tables(directory, arguments.tables, arguments.count)
        result, notes = figures(found, netlist, deck, arguments.blocks)
        for note in notes:
            print(note, file=sys.stderr)
        for name, value in result.items():
            emit(name, value)
    except (OSError, SimulationError, MeasurementError, ValueError) as error:
        sys.exit(f"stress: {error}")


if __name__ == "__main__":
    main()
