import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalis.measure import MeasurementError
from aalis.spice import SimulationError
from benches.stress import devices, figures, read_raw, tables

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """.subckt shifter vcc vdd vss in out
xq vcc in tap vss npn13G2 Nx=1 $ follower
xr tap vss vss rppd w=0.5u l=10u
xmn out tap vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp out tap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends shifter
.subckt keeper vdd vss a
xmk a a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends keeper
"""

DECK = """stress test
vcc supply 0 2.5
xshift supply rail 0 drive node shifter
xkeep rail 0 node keeper
.end
"""


def write_raw(path, time, waves, flags="real"):
    """An ngspice binary raw file of one transient, as 'write' leaves it."""
    names = ["time", *waves]
    lines = ["Title: stress test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([time, *waves.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())
    return path


def stress(folder, pattern, count, blocks):
    found = tables(folder, pattern, count)
    return figures(found, (folder / "cells.spice").read_text(), (folder / "run.sp").read_text(), blocks)


def pulse(time, low, high, start, stop):
    return np.where((time >= start) & (time <= stop), high, low)


def run_folder(tmp_path, peaks):
    """One table for each (tap peak, node peak, supply): tap and node pulse to their peaks at different times."""
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text(DECK)
    time = np.linspace(0, 1e-9, 101)
    for case, (tap_peak, node_peak, supply) in enumerate(peaks, start=1):
        write_raw(tmp_path / f"divider_case{case}.raw", time, {
            "v(supply)": np.full(time.size, supply), "v(rail)": np.full(time.size, 0.4),
            "v(drive)": np.full(time.size, 2.4), "v(xshift.tap)": pulse(time, 0.6, tap_peak, 4e-10, 5e-10),
            "v(node)": pulse(time, 0.0, node_peak, 6e-10, 6.5e-10), "i(vcc)": np.zeros(time.size)})
    return tmp_path


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_raw(tmp_path / "a.raw", time, {"v(xa.m)": time * 1e9, "i(vdd)": -time})
    t, waves = read_raw(path)
    assert np.array_equal(t, time)
    assert waves["xa.m"][-1] == pytest.approx(1.0)
    assert "i(vdd)" in waves


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", np.linspace(0, 1e-9, 11), {"v(a)": np.zeros(11)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SimulationError):
        read_raw(path)


def test_text_and_complex_raw_fail(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n0 0 1\n")
    with pytest.raises(SimulationError):
        read_raw(path)
    with pytest.raises(SimulationError):
        read_raw(write_raw(tmp_path / "b.raw", np.linspace(0, 1, 4), {"v(a)": np.zeros(4)}, flags="complex"))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "none.raw")


def test_devices_take_the_deck_names():
    lv, npn = devices(NETLIST, DECK, ("shifter", "keeper"))
    assert ("xshift", "xmn", ["node", "xshift.tap", "0", "0"]) in lv
    assert ("xshift", "xmp", ["node", "xshift.tap", "rail", "rail"]) in lv
    assert ("xkeep", "xmk", ["node", "node", "0", "0"]) in lv
    assert npn == [("xshift", "xq", ["supply", "drive", "xshift.tap", "0"])]


def test_cell_without_instance_fails():
    with pytest.raises(SimulationError):
        devices(NETLIST, DECK.replace("xkeep rail 0 node keeper", ""), ("shifter", "keeper"))


@pytest.mark.parametrize("peaks, lv, vce", [
    (((0.6, 1.0, 2.0), (1.3, 1.4, 2.5)), 1.4, 1.9),
    (((1.3, 1.4, 2.5), (0.6, 1.0, 2.0)), 1.4, 1.9),
    (((0.7, 0.7, 2.2), (0.6, 0.35, 2.1)), 0.7, 1.6),
])
def test_stress_known_answer(tmp_path, peaks, lv, vce):
    result, _ = stress(run_folder(tmp_path, peaks), "divider_case*.raw", 2, ("shifter", "keeper"))
    assert result["lv_max_v"] == pytest.approx(lv, abs=1e-9)
    assert result["npn_vce_max_v"] == pytest.approx(vce, abs=1e-9)


def test_stress_names_the_worst_device(tmp_path):
    result, notes = stress(run_folder(tmp_path, ((0.6, 1.45, 2.5), (0.6, 0.2, 2.5))), "divider_case*.raw", 2,
                           ("shifter", "keeper"))
    assert result["lv_max_v"] == pytest.approx(1.45)
    assert "largest lv voltage 1.450 V at" in notes[0] and "in divider_case1.raw" in notes[0]


def test_vce_keeps_its_sign(tmp_path):
    folder = run_folder(tmp_path, ((0.6, 0.0, 2.5), (0.6, 0.0, 2.5)))
    time = np.linspace(0, 1e-9, 101)
    for case in (1, 2):
        write_raw(folder / f"divider_case{case}.raw", time, {
            "v(supply)": np.full(time.size, 0.2), "v(rail)": np.full(time.size, 1.2), "v(drive)": np.full(time.size, 2.4),
            "v(xshift.tap)": np.full(time.size, 2.2), "v(node)": np.zeros(time.size)})
    result, _ = stress(folder, "divider_case*.raw", 2, ("shifter",))
    assert result["npn_vce_max_v"] == pytest.approx(-2.0)


def test_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path, ((0.6, 1.0, 2.5),))
    with pytest.raises(SimulationError):
        stress(folder, "divider_case*.raw", 2, ("shifter", "keeper"))


def test_unsaved_node_fails(tmp_path):
    folder = run_folder(tmp_path, ((0.6, 1.0, 2.5), (0.6, 1.0, 2.5)))
    time = np.linspace(0, 1e-9, 101)
    write_raw(folder / "divider_case2.raw", time, {"v(supply)": np.full(time.size, 2.5), "v(rail)": np.full(time.size, 1.2)})
    with pytest.raises(MeasurementError):
        stress(folder, "divider_case*.raw", 2, ("shifter", "keeper"))


def script(folder, *arguments):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice"), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "benches.stress", str(folder / "run.sp"), *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_script_reads_every_table_of_a_run(tmp_path):
    folder = run_folder(tmp_path, ((0.6, 1.1, 2.5), (0.6, 0.9, 2.5), (0.6, 0.8, 2.5)))
    result = script(folder, "shifter", "keeper", "--tables", "divider_case*.raw", "--count", "3")
    assert result.returncode == 0, result.stderr
    assert "lv_max_v = 1.1\n" in result.stdout
    assert "npn_vce_max_v = 1.9\n" in result.stdout


def test_script_exits_non_zero_without_every_table(tmp_path):
    folder = run_folder(tmp_path, ((0.6, 1.1, 2.5), (0.6, 0.9, 2.5)))
    result = script(folder, "shifter", "keeper", "--tables", "divider_case*.raw", "--count", "3")
    assert result.returncode != 0
    assert "lv_max_v" not in result.stdout
