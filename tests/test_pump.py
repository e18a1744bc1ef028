import re

import numpy as np
import pytest

from aalis import pump
from aalis.measure import MeasurementError
from aalis.spice import SimulationError


def square(start, width, level=1.0, stop=10e-9, step=1e-12, edge=5e-12, active="high"):
    """One pulse with linear edges on a uniform grid."""
    t = np.arange(0.0, stop, step)
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    v = level * (rise - fall)
    return t, (v if active == "high" else level - v)


def run(skew, charge):
    return pump.ChargeRun(skew=skew, charge=charge, up_width=200e-12, dn_width=200e-12,
                          power=0.4e-3, reference_current=100e-6)


# charge over a window

def test_charge_of_a_constant_current():
    t = np.linspace(0, 10e-9, 1001)
    assert pump.charge_over(t, np.full(t.size, 2e-6), 1e-9, 2e-9) == pytest.approx(2e-15, rel=1e-9, abs=0)


def test_charge_keeps_the_sign_and_interpolates_the_ends():
    t, v = square(2e-9, 300e-12)
    current = -200e-6 * v
    charge = pump.charge_over(t, current, 1.0005e-9, 5.0005e-9)
    assert charge == pytest.approx(-200e-6 * 300e-12, rel=1e-3, abs=0)
    half = pump.charge_over(t, np.full(t.size, 1e-6), 1.0005e-9, 1.5005e-9)
    assert half == pytest.approx(0.5e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("t, current, start, stop", [
    ([0, 1e-9, 2e-9], [0, 1], 0, 1e-9),
    ([0, 2e-9, 1e-9], [0, 1, 2], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, np.nan, 2], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, 1, 2], 1e-9, 3e-9),
    ([0, 1e-9, 2e-9], [0, 1, 2], 1.5e-9, 1e-9),
])
def test_charge_refuses_garbled_input(t, current, start, stop):
    with pytest.raises(MeasurementError):
        pump.charge_over(t, current, start, stop)


# pulse widths

def test_width_of_a_high_pulse():
    t, v = square(3e-9, 200e-12)
    assert pump.pulse_width(t, v, 0.5, 2e-9) == pytest.approx(200e-12, abs=0.5e-12)


def test_width_of_a_low_pulse_is_not_the_gap_around_it():
    t, v = square(3e-9, 200e-12, active="low")
    assert pump.pulse_width(t, v, 0.5, 2e-9, active="low") == pytest.approx(200e-12, abs=0.5e-12)
    with pytest.raises(MeasurementError):
        pump.pulse_width(t, v, 0.5, 2e-9, active="high")


def test_width_refuses_a_missing_pulse_or_polarity():
    t, v = square(3e-9, 200e-12)
    with pytest.raises(MeasurementError):
        pump.pulse_width(t, v, 0.5, 4e-9)
    with pytest.raises(MeasurementError):
        pump.pulse_width(t, v, 0.5, 2e-9, active="both")


# one charge run read back

def test_charge_run_from_waveforms():
    vdd = 1.2
    fixture = pump.Fixture(vdd=vdd, vcc=2.5)
    edge = pump.FIRST_EDGE
    stop = pump.FIRST_EDGE - pump.LEAD + pump.PERIOD + 0.05e-9
    t, up = square(edge, 210e-12, stop=stop, step=0.5e-12)
    _, dn = square(edge + 10e-12, 200e-12, stop=stop, step=0.5e-12)
    up_b = vdd * (1 - up)
    current = 200e-6 * (up - dn)
    columns = [current, up_b, vdd * dn, 0 * t, 0 * t, np.full(t.size, -300e-6), np.full(t.size, 100e-6),
               np.full(t.size, 0.6), np.full(t.size, 0.6)]
    result = pump.read_charge_run((t, columns), fixture, 10e-12)
    assert result.charge == pytest.approx(200e-6 * 10e-12, rel=0.02, abs=0)
    assert result.up_width == pytest.approx(210e-12, abs=1e-12)
    assert result.dn_width == pytest.approx(200e-12, abs=1e-12)
    assert result.power == pytest.approx(300e-6 * vdd, rel=1e-6)


def test_charge_run_reads_the_device_stress():
    vdd = 1.2
    fixture = pump.Fixture(vdd=vdd, vcc=2.5)
    stop = pump.FIRST_EDGE - pump.LEAD + pump.PERIOD + 0.05e-9
    t, up = square(pump.FIRST_EDGE, 200e-12, stop=stop, step=0.5e-12)
    spike = np.where((t > 3e-9) & (t < 3.03e-9), 1.38, 1.2)
    columns = [0 * t, vdd * (1 - up), vdd * up, 0 * t, 0 * t, np.full(t.size, -300e-6),
               np.full(t.size, 100e-6), np.full(t.size, 0.6), np.full(t.size, 0.6), spike]
    devices = [("pfd", "x1", ["xpfd.a", "0", "0", "0"])]
    result = pump.read_charge_run((t, columns), fixture, 0.0, ["xpfd.a"], devices)
    assert result.lv_max == pytest.approx(1.38)
    assert result.lv_device == "pfd.x1"
    assert result.lv_over == pytest.approx(30e-12, abs=2e-12)
    with pytest.raises(SimulationError):
        pump.read_charge_run((t, columns[:-1]), fixture, 0.0, ["xpfd.a"], devices)


def test_charge_run_refuses_missing_vectors():
    t = np.linspace(0, 20e-9, 100)
    with pytest.raises(SimulationError):
        pump.read_charge_run((t, [t] * 8), pump.Fixture(vdd=1.2, vcc=2.5), 0.0)


# zero-charge search

def linear_pump(monkeypatch, offset, slope=180e-6, bend=0.0):
    calls = []

    def fake(workspace, fixture, vctrl, skew, name, stress=((), ())):
        calls.append(skew)
        error = skew - offset
        return run(skew, slope * error + bend * error * abs(error))
    monkeypatch.setattr(pump, "net_charge", fake)
    return calls


@pytest.mark.parametrize("offset", [7e-12, -12e-12])
def test_search_finds_the_offset_of_either_sign(monkeypatch, offset):
    calls = linear_pump(monkeypatch, offset, bend=2e3)
    search = pump.zero_charge_skew(None, pump.Fixture(vdd=1.2, vcc=2.5), 0.25, "test", max_runs=6)
    assert search.skew == pytest.approx(offset, abs=0.1e-12)
    assert len(calls) <= 6


def test_search_stops_at_its_count(monkeypatch):
    calls = linear_pump(monkeypatch, 30e-12, bend=2e3)
    with pytest.raises(MeasurementError):
        pump.zero_charge_skew(None, pump.Fixture(vdd=1.2, vcc=2.5), 0.25, "test", max_runs=2)
    assert len(calls) == 2


def test_search_refuses_a_reversed_pump(monkeypatch):
    linear_pump(monkeypatch, 5e-12, slope=-180e-6)
    with pytest.raises(MeasurementError):
        pump.zero_charge_skew(None, pump.Fixture(vdd=1.2, vcc=2.5), 0.25, "test")


def unequal_pump(monkeypatch, offset, up, dn):
    """Charge of a pump whose up current sets the slope for fb late and dn for fb early."""
    calls = []

    def fake(workspace, fixture, vctrl, skew, name, stress=((), ())):
        calls.append(skew)
        error = skew - offset
        return run(skew, (up if error > 0 else dn) * error)
    monkeypatch.setattr(pump, "net_charge", fake)
    return calls


@pytest.mark.parametrize("offset", [9e-12, -14e-12])
def test_search_with_measured_currents_confirms_in_its_third_run(monkeypatch, offset):
    calls = unequal_pump(monkeypatch, offset, up=133e-6, dn=128e-6)
    search = pump.zero_charge_skew(None, pump.Fixture(vdd=1.2, vcc=2.5), 0.25, "test",
                                   currents=(133e-6, 128e-6))
    assert search.skew == pytest.approx(offset, abs=0.1e-12)
    assert len(calls) <= 3


@pytest.mark.parametrize("charge, expected", [(-1e-15, 133e-6), (1e-15, 128e-6)])
def test_first_slope_takes_the_current_that_the_skew_lengthens(charge, expected):
    fixture = pump.Fixture(vdd=1.2, vcc=2.5)
    assert pump.first_slope(fixture, charge, (133e-6, 128e-6)) == pytest.approx(expected)
    assert pump.first_slope(fixture, charge, (128e-6, 133e-6)) == pytest.approx(261e-6 - expected)


def test_first_slope_without_currents_is_the_code_current():
    assert pump.first_slope(pump.Fixture(vdd=1.2, vcc=2.5, code=3), 1e-15) == pytest.approx(225e-6)


@pytest.mark.parametrize("currents", [(np.nan, 1e-4), (1e-4, 0.0), (-1e-4, 1e-4)])
def test_first_slope_refuses_garbled_currents(currents):
    with pytest.raises(MeasurementError):
        pump.first_slope(pump.Fixture(vdd=1.2, vcc=2.5), 1e-15, currents)


# static phase error over the window's ends

@pytest.mark.parametrize("skews", [(-12e-12, 5e-12), (5e-12, -12e-12)])
def test_static_phase_error_takes_the_larger_magnitude(skews):
    searches = [pump.Search(0.25, skew, []) for skew in skews]
    assert pump.static_phase_error(searches) == pytest.approx(12e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("skews", [(), (np.nan, 1e-12)])
def test_static_phase_error_refuses_missing_skews(skews):
    with pytest.raises(MeasurementError):
        pump.static_phase_error([pump.Search(0.25, skew, []) for skew in skews])


# largest device voltage over the runs

def stressed(volts, device, seconds):
    result = run(0.0, 0.0)
    result.lv_max, result.lv_device, result.lv_over = volts, device, seconds
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_largest_stress_takes_the_worst_run(order):
    runs = [stressed(1.25, "pfd.xa", 0.0), stressed(1.36, "pfd.xb", 12e-12)][::order]
    assert pump.largest_stress(runs) == (1.36, "pfd.xb", 12e-12)


def test_largest_stress_refuses_runs_without_stress():
    with pytest.raises(MeasurementError):
        pump.largest_stress([])
    with pytest.raises(MeasurementError):
        pump.largest_stress([stressed(1.25, "pfd.xa", 0.0), run(0.0, 0.0)])


# current mismatch over codes and window

@pytest.mark.parametrize("order", [1, -1])
def test_largest_mismatch_finds_the_worst_code_and_voltage(order):
    table = {0: (np.array([140e-6, 150e-6][::order]), np.array([140e-6, 144e-6][::order])),
             1: (np.array([150e-6, 160e-6]), np.array([151e-6, 159e-6]))}
    assert pump.largest_mismatch(table) == pytest.approx(100 * 6 / 147)
    flipped = {code: (dn, up) for code, (up, dn) in table.items()}
    assert pump.largest_mismatch(flipped) == pytest.approx(100 * 6 / 147)


@pytest.mark.parametrize("table", [
    {},
    {1: (np.array([150e-6, 151e-6]), np.array([150e-6]))},
    {1: (np.array([150e-6]), np.array([np.nan]))},
    {1: (np.array([150e-6]), np.array([0.0]))},
])
def test_largest_mismatch_refuses_garbled_tables(table):
    with pytest.raises(MeasurementError):
        pump.largest_mismatch(table)


# pump currents from the forced-vctrl sweeps

class FakeWorkspace:
    def __init__(self, up, dn, reference=100e-6):
        self.tables = {"up": up, "dn": dn}
        self.reference = reference

    def run(self, name, body):
        assert "charge_pump" in body
        return {}

    def run_retrying(self, name, decks):
        return self.run(name, decks(0)), 0

    def table(self, name):
        v = np.linspace(0.2, 1.0, 81)
        side = "up" if name.endswith("_up.txt") else "dn"
        return v, [self.tables[side](v), np.full(v.size, self.reference)]


def test_currents_come_out_positive_for_both_sides():
    workspace = FakeWorkspace(lambda v: 190e-6 + 20e-6 * v, lambda v: -(210e-6 + 0 * v))
    up, dn = pump.pump_currents(workspace, pump.Fixture(vdd=1.2, vcc=2.5), [0.5])
    assert up[0] == pytest.approx(200e-6)
    assert dn[0] == pytest.approx(210e-6)


def test_currents_refuse_a_dead_bias():
    workspace = FakeWorkspace(lambda v: 0 * v, lambda v: 0 * v, reference=0.0)
    with pytest.raises(SimulationError):
        pump.pump_currents(workspace, pump.Fixture(vdd=1.2, vcc=2.5), [0.5])


# ripple at the reference frequency

def test_ripple_ignores_drift_and_scales():
    t = np.arange(0, 40e-9, 2e-12)
    tone = 1e-3 * np.sin(2 * np.pi * pump.FREF * t + 0.4)
    drift = 0.6 + 2e5 * t
    assert pump.ripple_amplitude(t, drift + tone, pump.FREF, 4) == pytest.approx(1e-3, rel=0.02)
    assert pump.ripple_amplitude(t, drift + 2 * tone, pump.FREF, 4) == pytest.approx(2e-3, rel=0.02)


def test_ripple_refuses_a_short_waveform():
    t = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(MeasurementError):
        pump.ripple_amplitude(t, np.sin(2 * np.pi * pump.FREF * t), pump.FREF, 4)


# fixture and decks

def test_fixture_window_and_codes():
    assert pump.Fixture(vdd=1.14, vcc=2.375).window() == pytest.approx((0.25, 0.89))
    with pytest.raises(ValueError):
        pump.Fixture(vdd=1.2, vcc=2.5, code=4)


def test_positive_skew_makes_fb_late():
    deck = pump.charge_deck(pump.Fixture(vdd=1.2, vcc=2.5), 0.25, 30e-12, "out.txt")
    delays = dict(re.findall(r"^vsrc_(ref|fb) \S+ 0 pulse\(0 \S+ (\S+) ", deck, re.M))
    assert float(delays["fb"]) - float(delays["ref"]) == pytest.approx(30e-12, rel=1e-6, abs=0)
    assert ".ic v(vctrl)=0.2500" in deck


def test_codes_step_by_fifteen_microamps_from_the_reset_code():
    assert pump.CODES == pytest.approx({0: 180e-6, 1: 195e-6, 2: 210e-6, 3: 225e-6})
    assert pump.ICP_NOMINAL == pytest.approx(195e-6)


def test_charge_run_is_one_cycle_and_saves_the_stress_nodes():
    deck = pump.charge_deck(pump.Fixture(vdd=1.2, vcc=2.5), 0.25, 0.0, "out.txt", nodes=["xpfd.q_r"])
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    assert pump.PERIOD < stop < pump.PERIOD + 0.1e-9
    assert re.search(r"^wrdata out.txt .* v\(xpfd.q_r\)$", deck, re.M)
    assert ".nodeset" not in deck


def test_retried_charge_run_seeds_the_bias_cell(monkeypatch):
    decks = []

    class Retrying:
        def run_retrying(self, name, deck):
            decks.extend(deck(attempt) for attempt in range(len(pump.ATTEMPTS) + 1))
            raise SimulationError("stop here")

    monkeypatch.setattr(pump.oscillator, "bias_nodeset", lambda workspace: ".nodeset v(xbias.base)=0.75")
    with pytest.raises(SimulationError):
        pump.net_charge(Retrying(), pump.Fixture(vdd=1.2, vcc=2.5), 0.25, 0.0, "test")
    seeded = [seed for seed, _, _ in pump.ATTEMPTS]
    assert not seeded[0]
    assert [".nodeset v(xbias.base)=0.75" in deck for deck in decks[:-1]] == seeded
    assert decks[-1] is None


def test_code_bits_reach_the_pump():
    deck = pump.charge_deck(pump.Fixture(vdd=1.2, vcc=2.5, code=2), 0.6, 0.0, "out.txt")
    assert "vset_icp1 icp1_set 0 1.2000" in deck
    assert "vset_icp0 icp0_set 0 0.0000" in deck


def test_empty_and_filled_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n* nothing yet\n.ends vco\n"
                       ".subckt coil a b c\nl1 a b 1n\n.ends coil\n")
    assert not pump.subckt_has_devices(netlist, "vco")
    assert pump.subckt_has_devices(netlist, "coil")
    assert not pump.subckt_has_devices(netlist, "bias")


# device stress

def test_stress_finds_the_worst_pair_and_its_duration():
    t = np.arange(0, 10e-9, 1e-12)
    spike = np.where((t > 4e-9) & (t < 4.05e-9), 1.40, 1.20)
    waves = {"a": spike, "b": np.full(t.size, 0.6), "c": np.zeros(t.size)}
    devices = [("pfd", "x1", ["a", "c", "0", "0"]), ("pfd", "x2", ["b", "c", "0", "0"])]
    worst, where, duration = pump.over_limit(t, waves, devices, 1e-9, 9e-9)
    assert worst == pytest.approx(1.40)
    assert where == "pfd.x1"
    assert duration == pytest.approx(50e-12, abs=3e-12)


def test_stress_refuses_a_missing_node():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasurementError):
        pump.over_limit(t, {"a": t}, [("pfd", "x1", ["a", "b", "0", "0"])], 1e-9, 9e-9)


def test_stress_names_detector_and_pump_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd vdd vss ref fb up up_b dn dn_b\n"
                       "xn1 x ref vss vss sg13_lv_nmos w=1u l=0.13u\n.ends pfd\n"
                       ".subckt charge_pump vdd vss iref_pump up up_b dn dn_b icp1 icp0 hold vctrl\n"
                       "xp1 vctrl up_b sp vdd sg13_lv_pmos w=1u l=0.13u\n.ends charge_pump\n")
    devices = pump.lv_devices(netlist)
    assert devices == [("pfd", "xn1", ["xpfd.x", "ref", "0", "0"]),
                       ("charge_pump", "xp1", ["vctrl_pump", "up_b", "xpump.sp", "vddp"])]


def _devices_ahead_of_pump(deck):
    names = []
    for line in deck.splitlines():
        if line.startswith("xpump "):
            return names
        if line.startswith("x"):
            names.append(line.split()[0])
    raise AssertionError("the deck holds no pump")


@pytest.mark.parametrize("vco_load", [True, False])
def test_current_deck_draws_mismatch_as_the_charge_deck(vco_load):
    fixture = pump.Fixture(vdd=1.2, vcc=2.5, vco_load=vco_load)
    charge = pump.charge_deck(fixture, 0.25, 0.0, "out.txt")
    current = pump.current_deck(fixture, [0.25, 0.6, 0.95], "stem")
    assert "xpfd" in _devices_ahead_of_pump(current)
    assert _devices_ahead_of_pump(current) == _devices_ahead_of_pump(charge)


def test_current_deck_loads_the_oscillator_reference_after_the_pump():
    current = pump.current_deck(pump.Fixture(vdd=1.2, vcc=2.5, vco_load=True), [0.25, 0.95], "stem")
    lines = current.splitlines()
    load = next(index for index, line in enumerate(lines) if line.startswith("xqref_iref_vco"))
    assert load > next(index for index, line in enumerate(lines) if line.startswith("xpump "))
    assert "xvco" not in current


def test_detector_outputs_stay_off_the_pump_in_the_current_deck():
    current = pump.current_deck(pump.Fixture(vdd=1.2, vcc=2.5, vco_load=True), [0.25, 0.95], "stem")
    detector = next(line for line in current.splitlines() if line.startswith("xpfd "))
    assert detector.split()[5:9] == ["open_up", "open_up_b", "open_dn", "open_dn_b"]


def test_gentler_gmin_ramp_is_tried_before_the_bias_cell_is_seeded():
    options = [extra for _, _, extra in pump.ATTEMPTS]
    seeded = [seed for seed, _, _ in pump.ATTEMPTS]
    ramp = options.index("gminfactor=2")
    assert not seeded[ramp] and ramp < seeded.index(True)
    deck = pump.charge_deck(pump.Fixture(vdd=1.2, vcc=2.5), 0.25, 0.0, "out.txt", attempt=ramp)
    assert re.search(r"^\.options .*gminfactor=2$", deck, re.M)
    assert ".nodeset" not in deck


def test_current_deck_follows_the_retry_ladder():
    fixture = pump.Fixture(vdd=1.2, vcc=2.5)
    ramp = pump.current_deck(fixture, [0.25, 0.95], "stem")
    assert ramp.splitlines()[0] == ".options gminfactor=2" and ".nodeset" not in ramp
    plain = pump.current_deck(fixture, [0.25, 0.95], "stem", attempt=1)
    assert ".options" not in plain and ".nodeset" not in plain
    assert sorted(pump.CURRENT_ATTEMPTS) == sorted(pump.ATTEMPTS)
    seeded = next(index for index, (seed, _, _) in enumerate(pump.CURRENT_ATTEMPTS) if seed)
    deck = pump.current_deck(fixture, [0.25, 0.95], "stem", attempt=seeded, nodeset=".nodeset v(xbias.base)=0.75")
    lines = deck.splitlines()
    assert lines.index(".nodeset v(xbias.base)=0.75") < lines.index(".control")
