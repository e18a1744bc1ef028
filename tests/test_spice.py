from pathlib import Path

import numpy as np
import pytest

from aalis import spice
from aalis.spice import SimulationError, Workspace, check_log, extracted_blocks, read_wrdata

CASES = Path(__file__).parent / "cases"


# logs

def test_an_aborted_transient_fails_on_its_own_log():
    text = (CASES / "abort_timestep.log").read_text()
    assert "Timestep too small" in check_log(text)


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 1.00072e-09, timestep = 1.25e-24: trouble with node "out"',
    "tran simulation(s) aborted",
    "op simulation(s) aborted",
    "Warning: doAnalyses: TRAN:  Timestep too small; time = 2e-09",
    "doAnalyses: iteration limit reached",
    "Error: no such vector v(x)",
    "simulation interrupted",
])
def test_abort_lines_are_found_anywhere(line):
    text = "Note: Transient op started\n   " + line + "\nNo. of Data Rows : 1031\n"
    assert check_log(text) == line.strip()


def test_a_clean_log_passes_with_warnings_it_recovered_from():
    text = "\n".join([
        "Warning: singular matrix:  check node out",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Note: Transient op finished successfully",
        "No. of Data Rows : 5032",
        "count_error = 0",
    ])
    assert check_log(text) == ""


# tables

def table_file(tmp_path, stop):
    t = np.linspace(0.0, stop, 11)
    data = np.column_stack([t, np.sin(t * 1e9), t, np.cos(t * 1e9)])
    path = tmp_path / "run.dat"
    np.savetxt(path, data)
    return path


def test_a_table_that_reaches_its_stop_time_is_read(tmp_path):
    x, columns = read_wrdata(table_file(tmp_path, 10e-9), stop=10e-9)
    assert x[-1] == pytest.approx(10e-9)
    assert columns.shape == (2, 11)


def test_a_table_that_ends_early_fails(tmp_path):
    path = table_file(tmp_path, 1.00072e-9)
    with pytest.raises(SimulationError, match="short of"):
        read_wrdata(path, stop=5e-9)


def test_a_table_without_a_stop_is_read_to_its_end(tmp_path):
    x, _ = read_wrdata(table_file(tmp_path, 1e-9))
    assert x[-1] == pytest.approx(1e-9)


# workspace

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "cells.sp"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_VCC", "2.625")
    return tmp_path


def test_workspace_reads_both_supplies(signoff_env):
    workspace = Workspace()
    assert (workspace.vdd, workspace.vcc) == (1.14, 2.625)


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_VCC"])
def test_workspace_fails_without_a_supply(signoff_env, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SimulationError, match=name):
        Workspace()


def test_workspace_fails_on_a_garbled_supply(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VCC", "2.5V")
    with pytest.raises(SimulationError, match="SIGNOFF_VCC"):
        Workspace()


# retries

class Script:
    """Stands in for Workspace.run: each attempt fails with the given log text, or runs."""

    def __init__(self, workspace, logs):
        self.workspace = workspace
        self.logs = logs
        self.bodies = []

    def __call__(self, name, body, pause=False):
        self.bodies.append(body)
        log = self.workspace.directory / f"{name}.log"
        text = self.logs[len(self.bodies) - 1]
        log.write_text(text)
        self.workspace.cpu_seconds[name] = 1.0
        if text:
            raise SimulationError(f"{name}: {check_log(text)}")
        return {"value": 1.0}


def retrying(signoff_env, monkeypatch, logs, attempts=3):
    workspace = Workspace()
    script = Script(workspace, logs)
    monkeypatch.setattr(workspace, "run", script)
    decks = lambda attempt: f"deck {attempt}" if attempt < attempts else None
    return workspace, script, decks


def test_retry_moves_on_while_the_log_shows_a_retry_sign(signoff_env, monkeypatch):
    stopped = "Warning: Dynamic gmin stepping failed\ndoAnalyses: TRAN:  Timestep too small; time = 0\n"
    workspace, script, decks = retrying(signoff_env, monkeypatch, [stopped, stopped, ""])
    figures, attempt = workspace.run_retrying("loop", decks)
    assert (figures, attempt) == ({"value": 1.0}, 2)
    assert script.bodies == ["deck 0", "deck 1", "deck 2"]
    assert (workspace.directory / "loop_attempt0.log").is_file()
    assert sorted(workspace.cpu_seconds) == ["loop", "loop attempt 0", "loop attempt 1"]


def test_retry_stops_at_a_failure_without_a_retry_sign(signoff_env, monkeypatch):
    workspace, script, decks = retrying(signoff_env, monkeypatch, ["Error: unknown subckt: pll\n", ""])
    with pytest.raises(SimulationError, match="unknown subckt"):
        workspace.run_retrying("loop", decks)
    assert script.bodies == ["deck 0"]


def test_retry_fails_when_the_last_attempt_stops(signoff_env, monkeypatch):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 0\n"
    workspace, script, decks = retrying(signoff_env, monkeypatch, [stopped, stopped], attempts=2)
    with pytest.raises(SimulationError, match="Timestep too small"):
        workspace.run_retrying("loop", decks)
    assert len(script.bodies) == 2


def test_retry_signs_include_the_abort_lines():
    assert all(sign in spice.RETRY_ON for sign in ("timestep too small", "gmin stepping failed"))


def test_netlist_lines_join_continuations_past_comments_and_cut_inline_comments():
    text = "xq c b\n* a comment between\n+ e vss npn13G2 nx=1 $ the tail\n\nxr a b vss rppd w=1u ; load\n"
    lines = spice.netlist_lines(text)
    assert [line.split() for line in lines] == [["xq", "c", "b", "e", "vss", "npn13G2", "nx=1"], [],
                                                ["xr", "a", "b", "vss", "rppd", "w=1u"]]


@pytest.mark.parametrize("reason", ["pause requested", "Too many iterations without convergence"])
def test_a_paused_run_is_allowed_only_where_pause_was_asked(reason):
    text = (" Reference value :  7.78e-09\r13: condition met: stop  when time > 0 when v(fb) > 1.08\n"
            f"doAnalyses: {reason}\n\ntran simulation interrupted\n")
    assert check_log(text, pause=True) == ""
    assert check_log(text) != ""


def test_a_pause_does_not_hide_an_abort():
    text = "doAnalyses: TRAN:  Timestep too small; time = 1e-9\ntran simulation interrupted\n"
    assert "Timestep too small" in check_log(text, pause=True)
    before = ("doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n"
              "13: condition met: stop  when time > 0 when v(fb) > 1.08\n")
    assert check_log(before, pause=True) == "tran simulation interrupted"


def test_the_extracted_blocks_of_a_netlist_are_named():
    text = "* The cells of bench model\n* prescaler, extracted by Magic\n.subckt prescaler a b\n.ends prescaler\n"
    assert extracted_blocks(text) == ["prescaler"]
    assert extracted_blocks(".subckt vco a b\n.ends vco\n") == []
