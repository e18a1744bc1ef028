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


def figures(table, netlist, deck, blocks):
    """lv_max_v over the lv devices of blocks and npn_vce_max_v over their npn devices, each where there are any.

    Also returns the device that sets lv_max_v and every npn above its rating."""
    mos, npn = devices(netlist, deck, blocks)
    time, waves = read_table(table, stop_time(deck))
    result, notes = {}, []
    if mos:
        lv, where, _ = over_limit(time, waves, mos, time[0], time[-1])
        result["lv_max_v"] = lv
        notes.append(f"largest lv voltage {lv:.3f} V at {where}")
    if npn:
        peaks = npn_vce(time, waves, npn)
        result["npn_vce_max_v"] = peaks[0][0]
        notes += [f"npn above {NPN_RATING} V: {device} at {vce:.3f} V" for vce, device in peaks if vce > NPN_RATING]
    if not result:
        raise SimulationError(f"{', '.join(blocks)} hold no lv or npn device")
    return result, notes


def main():
    parser = argparse.ArgumentParser(description="largest lv device voltage and npn vce of a deck bench's blocks")
    parser.add_argument("deck")
    parser.add_argument("blocks", nargs="+")
    arguments = parser.parse_args()
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set: run this script through signoff")
    try:
        netlist = netlist_path.read_text()
        deck = Path(arguments.deck).read_text()
        result, notes = figures(directory / TABLE, netlist, deck, arguments.blocks)
        for note in notes:
            print(note, file=sys.stderr)
        for name, value in result.items():
            emit(name, value)
    except (OSError, SimulationError, MeasurementError, ValueError) as error:
        sys.exit(f"stress: {error}")


if __name__ == "__main__":
    main()
