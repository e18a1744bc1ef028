"""The loop bench's preset search on start-up runs replaced by a known oscillator."""
import numpy as np
import pytest

from benches import loop
from aalis.spice import SimulationError


class Workspace:
    vdd = 1.2


def oscillator(monkeypatch, frequency_at, first_at):
    seen = []

    def start_up(workspace, band, divide, vlock, name):
        seen.append(vlock)
        return vlock, None, 1

    def first_fb(vdd, vlock, _columns):
        return first_at(vlock), frequency_at(vlock), 80e-12, None

    monkeypatch.setattr(loop, "start_up", start_up)
    monkeypatch.setattr(loop, "first_fb", first_fb)
    return seen


def test_preset_keeps_the_start_up_run_nearest_n_fref_as_it_ran(monkeypatch):
    # the first edge jumps by two oscillator cycles between neighbouring runs, as the counters' power-up can
    seen = oscillator(monkeypatch, lambda v: 4.0e9 + 200e6 * (v - 0.53),
                      lambda v: 7.2e-9 if v < 0.52 else 6.7e-9)
    vlock, first, rise, clear, attempt = loop.preset(Workspace(), 2, 32, 0.5, 200e6)
    assert vlock == pytest.approx(0.535)
    assert first == 6.7e-9
    assert (rise, clear, attempt) == (80e-12, None, 1)
    assert len(seen) == 3


def test_preset_centres_a_second_round_when_none_is_near(monkeypatch):
    seen = oscillator(monkeypatch, lambda v: 4.0e9 + 200e6 * (v - 0.8), lambda v: 7e-9)
    vlock, _first, _rise, _clear, _attempt = loop.preset(Workspace(), 2, 32, 0.5, 200e6)
    assert vlock == pytest.approx(0.8, abs=0.025)
    assert len(seen) == 6


def test_preset_fails_on_a_falling_curve_or_no_bracket(monkeypatch):
    oscillator(monkeypatch, lambda v: 4.0e9 - 200e6 * (v - 0.5), lambda v: 7e-9)
    with pytest.raises(SimulationError):
        loop.preset(Workspace(), 2, 32, 0.5, 200e6)
    oscillator(monkeypatch, lambda v: 4.0e9 + 1e6 * (v - 10.0), lambda v: 7e-9)
    with pytest.raises(SimulationError):
        loop.preset(Workspace(), 2, 32, 0.5, 200e6)


# the transistor run's figures from waveforms with a known answer

class Parameters:
    vdd = 1.2

    @staticmethod
    def total_capacitance():
        return 50e-12


class RunWorkspace:
    vdd, vcc = 1.2, 2.5

    def __init__(self, columns):
        self.columns = columns

    def table(self, _name):
        return self.columns


def waveforms(first, lead, pull, charge_sign, divide=32, skip=None):
    period = 1 / loop.FREF
    t = np.arange(0, first + (loop.CYCLES + 0.6) * period, 1e-12)
    frequency = np.where(t < lead, divide * loop.FREF, divide * loop.FREF + pull)
    phase = np.cumsum(frequency) * 1e-12
    phase -= np.interp(first, t, phase)          # the tank phase is zero at the first fb edge
    count = np.floor(phase / divide)
    if skip is not None:                           # a divider that swallows a cycle too few once
        count = np.floor(np.where(phase > skip * divide, phase + 1, phase) / divide)
    fb = np.where((phase - count * divide) < divide / 2, 1.2, 0.0)
    fb[t < first - period / 2] = 0.0
    ref = np.where(((t - lead) % period) < period / 2, 1.2, 0.0)
    ref[t < lead - 10e-12] = 0.0
    tank = np.sin(2 * np.pi * (phase + 0.3))         # the divider delays fb from the tank edge
    zero = 0.6 + charge_sign * 1e-3 * np.clip((t - lead) / (10 * period), 0, 1)
    flat = np.ones_like(t)
    return t, (ref, fb, tank / 2, -tank / 2, 0.6 * flat, 0.6 * flat, zero, -10e-3 * flat, -1e-3 * flat,
               -0.5e-3 * flat, 0 * flat, 0 * flat)


def transistor_figures(monkeypatch, pull, charge_sign, skip=None):
    first = 7e-9
    lead = first - loop.PRESET_ERROR - loop.loop_runs.REF_BUFFER_DELAY
    monkeypatch.setattr(loop, "run_whole_loop", lambda *arguments, **options: 0)
    workspace = RunWorkspace(waveforms(first, lead, pull, charge_sign, skip=skip))
    return loop.transistor_run(workspace, Parameters(), 32, 2, 0.6, first, None, 0)


def test_transistor_run_reads_a_right_correction_count_and_power(monkeypatch):
    figures = transistor_figures(monkeypatch, 2.5e6, +1)
    assert figures["count_error"] == 0
    assert figures["correction"] == 1
    assert figures["charge"] == pytest.approx(50e-15, rel=0.02)
    assert figures["first"] == pytest.approx(140e-12, abs=2e-12)
    assert figures["power"] == pytest.approx(10e-3 * 2.5 + 1.5e-3 * 1.2, rel=1e-3)


def test_transistor_run_reads_a_wrong_sign_as_minus_one(monkeypatch):
    assert transistor_figures(monkeypatch, -2.5e6, -1)["correction"] == -1
    assert transistor_figures(monkeypatch, 2.5e6, -1)["correction"] == -1


def test_transistor_run_counts_a_short_cycle(monkeypatch):
    assert transistor_figures(monkeypatch, 2.5e6, +1, skip=4.5)["count_error"] == 1


def test_transistor_run_refuses_a_start_out_of_lock(monkeypatch):
    first = 7e-9
    lead = first - loop.PRESET_ERROR - loop.loop_runs.REF_BUFFER_DELAY
    monkeypatch.setattr(loop, "run_whole_loop", lambda *arguments, **options: 0)
    t, columns = waveforms(first, lead, 0.0, +1)
    slow = np.sin(2 * np.pi * 3.99e9 * t)
    columns = (*columns[:2], slow / 2, -slow / 2, *columns[4:])
    with pytest.raises(SimulationError):
        loop.transistor_run(RunWorkspace((t, columns)), Parameters(), 32, 2, 0.6, first, None, 0)
