"""The loop bench's start-up runs, transistor run and settling run on waveforms with a known answer."""
import numpy as np
import pytest

from benches import loop
from aalis import loop_runs, oscillator
from aalis.spice import SimulationError, read_wrdata


class Workspace:
    vdd, vcc = 1.2, 2.5

    def __init__(self, columns=None):
        self.columns = columns
        self.stops = {}

    def table(self, name, stop=None):
        self.stops[name] = stop
        return self.columns


# start-up runs

BLANK = (np.zeros(2), [np.zeros(2)] * 12)
FITTED = loop_runs.Oscillator(np.array([0.25, 0.6, 0.95]), np.array([3.93e9, 4.0e9, 4.07e9]), 32)


# the vco bench's operating point: bias cell, oscillator, a pll net, a bench net and a next stage
POINT = {"xbias.base": 0.75, "xvco.vg1": 0.84, "iref_vco": 0.9, "tune": 0.6, "xprescaler.m1_p": 2.0}
HELD_NODES = ".nodeset v(xpll.iref_vco)=0.9 v(xpll.xbias.base)=0.75 v(xpll.xvco.vg1)=0.84"

def start_ups(monkeypatch, readings):
    """Start-up runs that read as the given StartUp values, one a run; the runs' vtune and ref edges."""
    class Runs(list):
        firsts = []

    runs = Runs()
    firsts = runs.firsts = []
    runs.pauses = []
    runs.counters = []

    def run_whole_loop(workspace, name, vtune, band, divide, rises, duration, step, first=0, pause_after=None,
                       counters_on=loop_runs.COUNTERS_ON):
        runs.append((vtune, list(rises)))
        runs.counters.append(counters_on)
        firsts.append(first)
        runs.pauses.append((pause_after, duration))
        return first + 1

    monkeypatch.setattr(loop, "run_whole_loop", run_whole_loop)
    monkeypatch.setattr(loop_runs, "paused_at_fb", lambda *arguments: None)
    monkeypatch.setattr(loop_runs, "read_start_up", lambda *arguments: readings[len(runs) - 1])
    return runs


def settled(offset, first=6.7e-9):
    return loop_runs.StartUp(first=first, frequency=4e9 + offset, rise=80e-12)


def test_start_up_runs_once_when_in_lock(monkeypatch):
    runs = start_ups(monkeypatch, [settled(-4.5e6)])
    vtune, reading, clears, attempt, name, _counters_on = loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12, 90e-12)
    assert runs == [(pytest.approx(0.6), [])]
    assert (vtune, reading.first, clears, attempt, name) == (pytest.approx(0.6), 6.7e-9, [], 1, "start_up_0")


@pytest.mark.parametrize("offset", [8e6, -8e6])
def test_start_up_runs_again_once_at_a_corrected_vtune(monkeypatch, offset):
    runs = start_ups(monkeypatch, [settled(offset), settled(0.4e6, first=7.2e-9)])
    vtune, reading, _clears, _attempt, name, _counters_on = loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12, 90e-12)
    assert len(runs) == 2 and name == "start_up_1"
    assert vtune == pytest.approx(0.6 - offset / 200e6)
    assert reading.first == 7.2e-9


def test_start_up_powers_the_counters_late_after_a_second_early_edge(monkeypatch):
    readings = [loop_runs.StartUp(early=0.8e-9), loop_runs.StartUp(early=3.9e-9), settled(1e6, first=12.1e-9)]
    runs = start_ups(monkeypatch, readings)
    _vtune, reading, clears, _attempt, name, counters_on = loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12,
                                                                         90e-12)
    assert runs.counters == [loop_runs.COUNTERS_ON, loop_runs.COUNTERS_ON, 3.9e-9]
    assert [rises for _vtune, rises in runs] == [[], [pytest.approx(0.71e-9)], []]
    assert (counters_on, clears, name, reading.first) == (3.9e-9, [], "start_up_2", 12.1e-9)


def test_start_up_fails_when_the_counters_powered_late_still_come_early(monkeypatch):
    start_ups(monkeypatch, [loop_runs.StartUp(early=0.8e-9), loop_runs.StartUp(early=3.9e-9),
                            loop_runs.StartUp(early=5.0e-9), loop_runs.StartUp(early=9.0e-9)])
    with pytest.raises(SimulationError):
        loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12, 90e-12)


def test_start_up_clears_an_early_fb_edge_at_the_detector(monkeypatch):
    runs = start_ups(monkeypatch, [loop_runs.StartUp(early=3.5e-9), settled(1e6, first=11.5e-9)])
    _vtune, reading, clears, _attempt, _name, _counters_on = loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12, 90e-12)
    assert runs[1] == (pytest.approx(0.6), [pytest.approx(3.41e-9)])
    assert clears == [pytest.approx(3.41e-9)]
    assert reading.first == 11.5e-9
    assert runs.pauses == [(0.0, loop.START_UP), (pytest.approx(10e-9), loop.START_UP)]


def test_start_up_runs_past_its_length_for_the_edge_after_a_late_early_one(monkeypatch):
    runs = start_ups(monkeypatch, [loop_runs.StartUp(early=7.15e-9), settled(0.3e6, first=15.15e-9)])
    loop.start_up(Workspace(BLANK), 0, 32, FITTED, 1e-12, 90e-12)
    assert runs.pauses[1] == (pytest.approx(13.65e-9), pytest.approx(16.15e-9))


def test_start_up_corrects_vtune_without_the_clearing_edge(monkeypatch):
    runs = start_ups(monkeypatch, [loop_runs.StartUp(early=3.5e-9), settled(-7e6), settled(0.0)])
    vtune, _reading, clears, _attempt, _name, _counters_on = loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12, 90e-12)
    assert len(runs) == 3
    assert vtune == pytest.approx(0.635)
    assert runs[2][1] == clears == []
    assert runs.firsts == [0, 1, 2]


def test_start_up_clears_again_after_a_correction_in_four_runs_at_most(monkeypatch):
    readings = [loop_runs.StartUp(early=3.5e-9), settled(-7e6), loop_runs.StartUp(early=5.5e-9), settled(0.0)]
    runs = start_ups(monkeypatch, readings)
    _vtune, _reading, clears, _attempt, _name, _counters_on = loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12, 90e-12)
    assert [rises for _vtune, rises in runs] == [[], [pytest.approx(3.41e-9)], [], [pytest.approx(5.41e-9)]]
    assert clears == [pytest.approx(5.41e-9)]


@pytest.mark.parametrize("readings", [
    [settled(8e6), settled(-6e6)],
    [loop_runs.StartUp(early=3.5e-9), settled(8e6), loop_runs.StartUp(early=5.5e-9), settled(-6e6)],
])
def test_start_up_fails_when_its_repeat_is_still_out_of_lock(monkeypatch, readings):
    start_ups(monkeypatch, readings)
    with pytest.raises(SimulationError):
        loop.start_up(Workspace(BLANK), 2, 32, FITTED, 1e-12, 90e-12)


# the transistor run's figures from waveforms with a known answer

class Parameters:
    vdd = 1.2

    @staticmethod
    def total_capacitance():
        return 50e-12


DELAY = 90e-12


def waveforms(first, lead, pull, charge_sign, divide=32, skip=None):
    period = 1 / loop.FREF
    t = np.arange(0, first + loop.CYCLES * period + loop.END_MARGIN, 1e-12)
    frequency = np.where(t < lead, divide * loop.FREF, divide * loop.FREF + pull)
    phase = np.cumsum(frequency) * 1e-12
    phase -= np.interp(first, t, phase)          # the tank phase is zero at the first fb edge
    count = np.floor(phase / divide)
    if skip is not None:                           # a divider that swallows a cycle too few once
        count = np.floor(np.where(phase > skip * divide, phase + 1, phase) / divide)
    fb = np.where((phase - count * divide) < divide / 2, 1.2, 0.0)
    fb[t < first - period / 2] = 0.0
    ref = np.where(((t - lead - DELAY) % period) < period / 2, 1.2, 0.0)
    ref[t < lead + DELAY - 10e-12] = 0.0
    tank = np.sin(2 * np.pi * (phase + 0.3))         # the divider delays fb from the tank edge
    zero = 0.6 + charge_sign * 1e-3 * np.clip((t - lead) / (10 * period), 0, 1)
    flat = np.ones_like(t)
    return t, (ref, fb, tank / 2, -tank / 2, 0.6 * flat, 0.6 * flat, zero, -10e-3 * flat, -1e-3 * flat,
               -0.5e-3 * flat, 0 * flat, 0 * flat)


def transistor_figures(monkeypatch, pull, charge_sign, skip=None, first=7e-9, started=None):
    lead = first - loop.PRESET_ERROR - DELAY
    monkeypatch.setattr(loop, "run_whole_loop", lambda *arguments, **options: 0)
    workspace = Workspace(waveforms(first, lead, pull, charge_sign, skip=skip))
    start = loop_runs.StartUp(first=started or first, frequency=4e9, rise=80e-12)
    figures = loop.transistor_run(workspace, Parameters(), 32, 2, 0.6, start, [], 0, 1e-12, DELAY)
    assert workspace.stops["transistor.dat"] == pytest.approx(first + loop.CYCLES / loop.FREF + loop.END_MARGIN)
    return figures


def test_transistor_run_reads_a_right_correction_count_and_power(monkeypatch):
    figures = transistor_figures(monkeypatch, 2.5e6, +1)
    assert figures["count_error"] == 0
    assert figures["correction"] == 1
    # the charge is read from 2 ns before the first fb edge, 190 ps after the ramp on C1's node starts
    ramp = 10 / loop.FREF
    assert figures["charge"] == pytest.approx(50e-15 * (ramp - 2e-9 + 190e-12) / ramp, rel=1e-3, abs=0)
    assert figures["first"] == pytest.approx(100e-12, abs=2e-12)
    assert figures["power"] == pytest.approx(10e-3 * 2.5 + 1.5e-3 * 1.2, rel=1e-3)


def test_transistor_run_reads_a_wrong_sign_as_minus_one(monkeypatch):
    assert transistor_figures(monkeypatch, -2.5e6, -1)["correction"] == -1
    assert transistor_figures(monkeypatch, 2.5e6, -1)["correction"] == -1


def test_transistor_run_counts_a_short_cycle(monkeypatch):
    assert transistor_figures(monkeypatch, 2.5e6, +1, skip=4.5)["count_error"] == 1


def test_transistor_run_fails_when_it_does_not_repeat_its_start_up_run(monkeypatch):
    with pytest.raises(SimulationError):
        transistor_figures(monkeypatch, 2.5e6, +1, started=7.25e-9)


def test_transistor_run_refuses_a_start_out_of_lock(monkeypatch):
    first = 7e-9
    lead = first - loop.PRESET_ERROR - DELAY
    monkeypatch.setattr(loop, "run_whole_loop", lambda *arguments, **options: 0)
    t, columns = waveforms(first, lead, 0.0, +1)
    slow = np.sin(2 * np.pi * 3.99e9 * t)
    columns = (*columns[:2], slow / 2, -slow / 2, *columns[4:])
    start = loop_runs.StartUp(first=first, frequency=4e9, rise=80e-12)
    with pytest.raises(SimulationError):
        loop.transistor_run(Workspace((t, columns)), Parameters(), 32, 2, 0.6, start, [], 0, 1e-12, DELAY)


# settling run

class Impedance:
    span = (1e4, 1e10)

    @staticmethod
    def impedance(frequency):
        return 1 / (2j * np.pi * frequency * 47e-12)


def test_settling_run_fails_a_table_that_ends_before_its_stop_time(monkeypatch, tmp_path):
    class Settling:
        vdd, directory = 1.2, tmp_path

        def run_retrying(self, name, decks):
            t = np.arange(0, 1e-6, 1e-9)
            np.savetxt(tmp_path / "settling.dat", np.column_stack([t, t * 0, t, t * 0, t, t * 0 + 0.6, t, t]))
            return {}, 0

        def table(self, name, stop=None):
            return read_wrdata(tmp_path / name, stop)

    monkeypatch.setattr(loop.oscillator, "bias_nodeset", lambda workspace: ".nodeset v(xbias.a)=1")
    monkeypatch.setattr(loop, "settling_duration", lambda *arguments: 2e-6)
    parameters = loop.LoopParameters(1.2, 150e-6, Impedance())
    with pytest.raises(SimulationError, match="short of"):
        loop.settling_run(Settling(), parameters, FITTED, 2)


def test_total_capacitance_is_read_at_the_lowest_frequency():
    assert loop.LoopParameters(1.2, 150e-6, Impedance()).total_capacitance() == pytest.approx(47e-12, rel=1e-6, abs=0)


def test_cpu_groups_keep_retried_attempts_with_their_run():
    seconds = {"settling": 400.0, "transistor attempt 0": 5.0, "transistor": 900.0, "start_up_0": 100.0,
               "start_up_1 attempt 0": 3.0, "start_up_1": 110.0, "vco_band4_0600mv": 30.0, "filter_ac": 2.0}
    assert loop.cpu_groups(seconds) == {"settling": 400.0, "transistor": 905.0, "start_up": 213.0, "blocks": 32.0}


def test_whole_loop_tries_the_seed_first_then_the_ladder_from_the_start_up_attempt(monkeypatch):
    decks = []

    def transistor_deck(*arguments, attempt=0, nodeset="", whole="", **options):
        decks.append((attempt, nodeset, whole))
        return f"deck {attempt}"

    class Seeded:
        vdd = 1.2

        def run_retrying(self, name, make, pause=False):
            for index in range(3):
                make(index)
            return {}, 2

    monkeypatch.setattr(loop_runs, "transistor_deck", transistor_deck)
    monkeypatch.setattr(oscillator, "bench_operating_point", lambda workspace, band, vtune: POINT)
    ran = loop.run_whole_loop(Seeded(), "transistor", 0.6, 2, 32, [], 1e-9, 2e-12, first=1, seed=".nodeset v(a)=1")
    bias = HELD_NODES
    assert decks == [(loop.WHOLE_ORDER[1], bias, ".nodeset v(a)=1"), (loop.WHOLE_ORDER[1], bias, ""),
                     (loop.WHOLE_ORDER[2], bias, "")]
    assert ran == 2


def test_whole_loop_holds_the_bias_cell_first():
    assert loop.WHOLE_ORDER[0] == loop.HELD
    assert loop_runs.ATTEMPTS[loop.HELD][1] == "held"
    assert sorted(loop.WHOLE_ORDER) == list(range(len(loop_runs.ATTEMPTS)))


def test_whole_loop_reports_none_when_the_seed_served(monkeypatch):
    class First:
        vdd = 1.2

        def run_retrying(self, name, make, pause=False):
            make(0)
            return {}, 0

    monkeypatch.setattr(loop_runs, "transistor_deck", lambda *arguments, **options: "deck")
    monkeypatch.setattr(oscillator, "bench_operating_point", lambda workspace, band, vtune: POINT)
    assert loop.run_whole_loop(First(), "transistor", 0.6, 2, 32, [], 1e-9, 2e-12, seed=".nodeset v(a)=1") is None
    assert loop.run_whole_loop(First(), "transistor", 0.6, 2, 32, [], 1e-9, 2e-12, first=1) == 1


def test_held_nets_are_the_bias_cell_and_oscillator_nets_inside_the_pll():
    nets = loop_runs.oscillator_nets()
    assert {"iref_vco", "iref_cml", "iref_pump", "div_p", "clk_n", "tank_p"} <= nets
    assert not nets & {"vcc", "vss", "enable", "vtune", "bias_ok", "band3", "band0"}


def test_held_nodes_leave_out_the_pll_ports_and_the_next_stages(monkeypatch):
    point = dict(POINT, vtune=0.6, bias_ok=1.14, mc_p=2.5)
    monkeypatch.setattr(oscillator, "bench_operating_point", lambda workspace, band, vtune: point)
    assert loop.held_nodes(object(), 5, 0.55) == HELD_NODES
