import pytest

from aalis.spice import RETRY_ON, SimulationError
from benches import output
from benches.stress import instances


class FakeWorkspace:
    """Stands in for a run folder: figures for named decks, and each attempt's body kept."""

    def __init__(self, directory, printed=None, failures=0):
        self.directory = directory
        self.printed = printed or {}
        self.failures = failures
        self.bodies = []

    def run(self, name, body, include=(), title=None, pause=False):
        self.bodies.append((name, body))
        return self.printed.get(name, {})

    def run_retrying(self, name, decks, retry_on=RETRY_ON, pause=False):
        attempt = 0
        while attempt < self.failures:
            if decks(attempt + 1) is None:
                raise SimulationError(f"{name}: no attempt ran")
            attempt += 1
        body = decks(attempt)
        self.bodies.append((name, body))
        return self.printed.get(name, {}), attempt


CURRENTS = {"vco": 1e-4, "cml": 3e-4, "output": 1e-4, "pump": 1e-4}
BIAS_NODES = {"xbias.base": 0.652}


def test_bias_start_keeps_the_cell_nodes_and_output_currents(tmp_path):
    printed = {"xbias.base": 0.652, "xbias.stack": 1.41, "iref_cml": 0.9, "xbias.xq1.inner": 0.3,
               "vco_current": 1e-4, "cml_current": 3e-4, "output_current": 1e-4, "pump_current": 1e-4}
    workspace = FakeWorkspace(tmp_path, {"output_bias_op": printed})
    nodes, currents = output.bias_start(workspace)
    assert nodes == {"xbias.base": 0.652, "xbias.stack": 1.41}
    assert currents == CURRENTS
    name, body = workspace.bodies[0]
    assert name == "output_bias_op"
    assert "print all" in body and "vmeter_cml cml_pin iref_cml 0" in body


def test_bias_start_fails_without_a_current(tmp_path):
    workspace = FakeWorkspace(tmp_path, {"output_bias_op": {"xbias.base": 0.652, "vco_current": 1e-4}})
    with pytest.raises(SimulationError, match="cml"):
        output.bias_start(workspace)


def test_bias_start_fails_without_nodes(tmp_path):
    with pytest.raises(SimulationError):
        output.bias_start(FakeWorkspace(tmp_path, {"output_bias_op": {"iref_cml": 0.9}}))


def test_seed_fixture_holds_the_bias_currents():
    text = output.seed_fixture(output.FIXTURE.read_text(), CURRENTS)
    assert output.BIAS_INSTANCE not in text
    assert "iseed_cml vcc iref_cml dc 0.0003" in text


def test_seed_stops_at_the_first_analysis():
    assert output.seed_control(output.CASES["output_case1"], "seed.raw") == "op\nprint all"
    seed = output.seed_control(output.CASES["output_case2"], "seed.raw")
    assert seed.splitlines()[-3:] == ["reset", "tran 6.25p 6.25p", "write seed.raw"]
    assert "alterparam trim_share=0" in seed


def test_every_case_runs_from_its_seed_with_one_thread(tmp_path):
    seeds = {f"{name}_seed": {"clock_out": 0.6, "xoutput.trim": 0.5} for name in output.CASES}
    workspace = FakeWorkspace(tmp_path, {"output_case1": {"output_power_mw": 7.1}, **seeds})
    printed = output.run_cases(workspace, BIAS_NODES, CURRENTS)
    assert printed == {"output_power_mw": 7.1}
    names = [name for name, _ in workspace.bodies]
    assert names == [name for case in output.CASES for name in (f"{case}_seed", case)]
    for name, body in workspace.bodies:
        assert "set num_threads=1" in body
        assert str(output.STDCELLS) in body
        if name.endswith("_seed"):
            assert "iseed_vco" in body and ".nodeset" not in body
        else:
            assert ".nodeset v(clock_out)=0.6 v(xbias.base)=0.652 v(xoutput.trim)=0.5" in body
            assert ".options method=trap" in body


def test_gate_cases_start_trim_at_each_rail():
    assert "alterparam trim_share=0\n" in output.CASES["output_case2"]
    assert "alterparam trim_share=1\n" in output.CASES["output_case3"]
    assert "write output_case3.raw" in output.CASES["output_case3"]


def seeded(tmp_path, failures):
    seeds = {f"{name}_seed": {"clock_out": 0.6} for name in output.CASES}
    return FakeWorkspace(tmp_path, seeds, failures)


def test_retry_takes_gear(tmp_path):
    workspace = seeded(tmp_path, 1)
    output.run_cases(workspace, BIAS_NODES, CURRENTS)
    assert all(".options method=gear" in body for name, body in workspace.bodies if not name.endswith("_seed"))


def test_retries_end_after_the_last_method(tmp_path):
    with pytest.raises(SimulationError):
        output.run_cases(seeded(tmp_path, len(output.METHODS)), BIAS_NODES, CURRENTS)


def test_fixture_holds_no_control_or_title():
    text = output.FIXTURE.read_text()
    assert ".control" not in text and ".end" not in text.split()
    assert text.startswith("*")
    assert [name for name, _ in instances(text, "output_buffer")] == ["xoutput"]
    assert len(instances(text, "divide_by_two")) == 2
