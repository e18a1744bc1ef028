"""Divider codes and the transistor run's counting and charge measurements."""
import numpy as np
import pytest

from aalis import loop_runs, measure
from aalis.spice import SimulationError


@pytest.mark.parametrize("divide, codes", [(28, (7, 0)), (31, (7, 3)), (32, (7, 4))])
def test_divider_codes_keep_program_at_seven(divide, codes):
    assert loop_runs.divider_codes(divide) == codes
    program, swallow = codes
    assert 4 * program + swallow == divide


@pytest.mark.parametrize("divide", [27, 33, 36])
def test_divider_codes_refuse_a_swallow_count_the_counters_lack(divide):
    with pytest.raises(SimulationError):
        loop_runs.divider_codes(divide)


def test_transistor_deck_sets_p_seven_and_s_four_for_32():
    deck = loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case")
    levels = {line.split()[0][len("vset_"):]: float(line.split()[-1])
              for line in deck.splitlines() if line.startswith("vset_")}
    assert [levels[name] for name in ("p2", "p1", "p0")] == [1.2, 1.2, 1.2]
    assert [levels[name] for name in ("s2", "s1", "s0")] == [1.2, 0.0, 0.0]


def test_tank_counts_count_cycles_between_fb_edges():
    t = np.linspace(0, 20e-9, 200001)
    tank = np.sin(2 * np.pi * 4e9 * t + 0.3)
    counts = loop_runs.tank_counts(t, tank, np.array([1e-9, 9e-9, 17.25e-9]))
    assert counts.tolist() == [32, 33]


def test_net_charge_takes_sign_and_size_from_the_zero_node():
    t = np.linspace(0, 10e-9, 101)
    zero = 0.6 + 1e-3 * (t > 5e-9)
    assert loop_runs.net_charge(t, zero, 1e-9, 9e-9, 50e-12) == pytest.approx(50e-15)
    assert loop_runs.net_charge(t, zero[::-1], 1e-9, 9e-9, 50e-12) == pytest.approx(-50e-15)
    with pytest.raises(measure.MeasurementError):
        loop_runs.net_charge(t, zero, 9e-9, 1e-9, 50e-12)
