import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalis.measure import MeasurementError
from aalis.spice import SimulationError
from benches.output import CASES
from benches.stress import TABLE, devices, figures, read_table, seconds, stop_time

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """.subckt cell vdd vss in out
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u $ pulls down
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u $ pulls up
xq vdd in tail vss npn13G2 Nx=1 $ follower
.ends cell
"""

DECK = """cell bench
xfirst supply 0 drive first_out cell
xsecond supply 0 drive second_out cell
.control
tran 1p 2n 0 1p
.endc
"""


def write(path, columns, stop=2e-9, points=201):
    time = np.linspace(0, stop, points)
    names = ["time", *(f"v({name})" for name in columns)]
    values = [time, *(np.broadcast_to(wave(time), time.shape) for wave in columns.values())]
    with path.open("w") as table:
        table.write(" ".join(names) + "\n")
        np.savetxt(table, np.column_stack(values))
    return path


def steady(level):
    return lambda time: np.full(time.shape, level)


def nodes(first_out, second_out, first_tail=steady(0.3), second_tail=steady(0.3)):
    return {"supply": steady(1.2), "drive": lambda time: 0.6 + 0.6 * np.sin(2e9 * np.pi * time),
            "first_out": first_out, "second_out": second_out, "xfirst.tail": first_tail, "xsecond.tail": second_tail}


def test_numbers_and_stop_time():
    assert seconds("6.25p") == pytest.approx(6.25e-12, rel=1e-6, abs=0)
    assert seconds("203u") == pytest.approx(203e-6)
    assert seconds("1meg") == pytest.approx(1e6)
    assert stop_time(DECK) == pytest.approx(2e-9)
    with pytest.raises(SimulationError):
        seconds("{stop}")
    with pytest.raises(SimulationError):
        stop_time(DECK.replace("tran 1p 2n 0 1p\n", ""))


def test_devices_named_as_the_deck_names_them():
    mos, npn = devices(NETLIST, DECK, ["cell"])
    assert ("xfirst", "xmn", ["first_out", "drive", "0", "0"]) in mos
    assert ("xsecond", "xmp", ["second_out", "drive", "supply", "supply"]) in mos
    assert npn == [("xfirst", "xq", ["supply", "drive", "xfirst.tail", "0"]),
                   ("xsecond", "xq", ["supply", "drive", "xsecond.tail", "0"])]


def test_known_stress(tmp_path):
    # the drive reaches 1.2 V and -0.0 V, so with out held at -0.15 V the nmos sees 1.35 V gate to drain
    table = write(tmp_path / TABLE, nodes(steady(-0.15), steady(0.6)))
    result, notes = figures([table], NETLIST, DECK, ["cell"])
    assert result["lv_max_v"] == pytest.approx(1.35, abs=2e-3)
    assert result["npn_vce_max_v"] == pytest.approx(0.9, abs=1e-9)
    assert any("xfirst.xmn" in note for note in notes)


@pytest.mark.parametrize("first, second", [(1.45, 1.3), (1.3, 1.45)])
def test_worst_in_either_order(tmp_path, first, second):
    """The worst device is found whichever instance holds it, and every npn over its rating is named."""
    table = write(tmp_path / TABLE, nodes(steady(0.6), steady(0.6), steady(1.2 - first), steady(1.2 - second)))
    result, notes = figures([table], NETLIST, DECK, ["cell"])
    assert result["npn_vce_max_v"] == pytest.approx(max(first, second))
    assert result["lv_max_v"] == pytest.approx(1.2, abs=2e-3)
    over = [note for note in notes if note.startswith("npn above")]
    assert over == []
    table = write(tmp_path / TABLE, nodes(steady(0.6), steady(0.6), steady(0.85 - first), steady(0.85 - second)))
    result, notes = figures([table], NETLIST, DECK, ["cell"])
    worst = "xfirst.xq" if first > second else "xsecond.xq"
    over = [note for note in notes if note.startswith("npn above")]
    assert len(over) == 2 and worst in over[0]


def test_missing_node_fails(tmp_path):
    columns = nodes(steady(0.6), steady(0.6))
    del columns["xsecond.tail"]
    with pytest.raises(MeasurementError):
        figures([write(tmp_path / TABLE, columns)], NETLIST, DECK, ["cell"])


def test_short_table_fails(tmp_path):
    table = write(tmp_path / TABLE, nodes(steady(0.6), steady(0.6)), stop=1e-9)
    with pytest.raises(SimulationError):
        figures([table], NETLIST, DECK, ["cell"])


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / TABLE, 2e-9)
    path = tmp_path / TABLE
    path.write_text("0 1.2 0.6\n1e-9 1.2 0.6\n")
    with pytest.raises(SimulationError):
        read_table(path, 1e-9)
    path.write_text("time v(a)\n0 nan\n1e-9 0.5\n")
    with pytest.raises(SimulationError):
        read_table(path, 1e-9)


def test_block_missing_from_deck_fails():
    with pytest.raises(SimulationError):
        devices(NETLIST, DECK.replace(" cell\n", " other\n"), ["cell"])


def saved(deck):
    """Nodes that the deck's stress table holds."""
    text = re.sub(r"\n\+", " ", deck)
    line = next(line for line in text.splitlines() if line.startswith(f"wrdata {TABLE}"))
    return set(re.findall(r"v\(([^)]+)\)", line))


def test_monitor_bench_saves_every_node():
    blocks = ["tune_monitor"]
    netlist = "".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in blocks)
    text = (ROOT / "benches/monitor.sp").read_text()
    mos, npn = devices(netlist, text, blocks)
    needed = {node for _, _, group in mos for node in group}
    needed |= {node for _, _, (collector, _base, emitter, _bulk) in npn for node in (collector, emitter)}
    assert needed - {"0"} <= saved(text)


def test_output_bench_writes_whole_cases():
    """Each case goes to a raw file of every node, so no save line may narrow it."""
    text = (ROOT / "benches/output.sp").read_text()
    controls = "\n".join(CASES.values())
    lines = [line.strip().lower() for line in (text + "\n" + controls).splitlines()]
    assert not [line for line in lines if line.startswith(("save ", ".save"))]
    for name in CASES:
        assert f"write {name}.raw" in lines
    devices("".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in ("divide_by_two", "output_buffer")),
            text, ["divide_by_two", "output_buffer"])


def test_script_exits_non_zero_without_table(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "bench.sp").write_text(DECK)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "benches.stress", str(tmp_path / "bench.sp"), "cell"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lv_max_v" not in result.stdout
