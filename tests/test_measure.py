import math

import numpy as np
import pytest

from aalis.measure import (
    MeasurementError,
    count_cycles,
    crossings,
    duty_cycle,
    frequency,
    phase_errors,
    spur_dbc,
    tone_amplitude,
    worst,
)


def triangle(periods):
    """Samples at whole seconds, 0 to 2 V and back each period of 2 s."""
    t = np.arange(2 * periods + 1, dtype=float)
    v = np.where(np.arange(t.size) % 2 == 1, 2.0, 0.0)
    return t, v


def pulses(period, high, count, edge=1e-12):
    """A clock of linear edges: up at k * period, down at k * period + high."""
    t, v = [0.0], [0.0]
    for k in range(count):
        start = k * period
        t += [start + edge, start + high, start + high + edge, start + period]
        v += [1.0, 1.0, 0.0, 0.0]
    return np.array(t), np.array(v)


def sine(frequency_hz, cycles, points=200, phase=0.3):
    t = np.arange(cycles * points + 1) / (points * frequency_hz)
    return t, np.sin(2 * np.pi * frequency_hz * t + phase)


GARBLED = [
    pytest.param([], [], id="empty"),
    pytest.param([0.0], [1.0], id="one point"),
    pytest.param([0.0, 1.0, 2.0], [0.0, 1.0], id="shapes differ"),
    pytest.param([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [1.0, 0.0]], id="two dimensions"),
    pytest.param([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], id="nan in time"),
    pytest.param([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], id="nan in value"),
    pytest.param([0.0, 1.0, 2.0], [0.0, np.inf, 0.0], id="inf in value"),
    pytest.param([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0], id="time goes back"),
    pytest.param([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0], id="time stands still"),
    pytest.param(None, None, id="missing"),
    pytest.param(["a", "b"], [0.0, 1.0], id="not numbers"),
]


# crossings

def test_crossings_rise_and_fall_are_interpolated():
    t, v = triangle(2)
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 2.25], abs=1e-12)
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75], abs=1e-12)
    assert crossings(t, v, 1.5, "rise") == pytest.approx([0.75, 2.75], abs=1e-12)


def test_crossings_default_edge_is_rise():
    t, v = triangle(1)
    assert crossings(t, v, 0.5) == pytest.approx([0.25], abs=1e-12)


def test_crossings_of_a_level_never_reached_are_empty():
    t, v = triangle(2)
    assert crossings(t, v, 3.0, "rise").size == 0


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", None])
def test_crossings_reject_an_unknown_edge(edge):
    t, v = triangle(2)
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5, edge)


@pytest.mark.parametrize("level", [np.nan, np.inf, None, "0.5", [0.5, 0.6]])
def test_crossings_reject_a_level_that_is_not_a_number(level):
    t, v = triangle(2)
    with pytest.raises(MeasurementError):
        crossings(t, v, level, "rise")


@pytest.mark.parametrize("t, v", GARBLED)
def test_crossings_reject_garbled_waveforms(t, v):
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5, "rise")


# frequency

def test_frequency_of_a_sine():
    t, v = sine(125e6, 10)
    assert frequency(t, v, 0.0) == pytest.approx(125e6, rel=1e-6)


def two_rates():
    """Five 100 MHz pulses, then six at 200 MHz."""
    slow_t, slow_v = pulses(10e-9, 5e-9, 5)
    fast_t, fast_v = pulses(5e-9, 2.5e-9, 6)
    return np.concatenate([slow_t, slow_t[-1] + fast_t[1:]]), np.concatenate([slow_v, fast_v[1:]])


def test_frequency_counts_only_edges_after_start():
    t, v = two_rates()
    assert frequency(t, v, 0.5, start=50e-9) == pytest.approx(200e6, rel=1e-6)
    assert frequency(t, v, 0.5) == pytest.approx(10 / 75e-9, rel=1e-6)


def test_frequency_counts_only_edges_before_stop():
    t, v = two_rates()
    assert frequency(t, v, 0.5, stop=45e-9) == pytest.approx(100e6, rel=1e-6)
    assert frequency(t, v, 0.5, start=50e-9, stop=70e-9) == pytest.approx(200e6, rel=1e-6)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.5, start=40e-9, stop=50e-9)


def test_frequency_needs_three_edges():
    t, v = pulses(10e-9, 5e-9, 2)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.5)
    t, v = pulses(10e-9, 5e-9, 6)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.5, start=35e-9)


@pytest.mark.parametrize("t, v", GARBLED)
def test_frequency_rejects_garbled_waveforms(t, v):
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.5)


# duty cycle

@pytest.mark.parametrize("high, percent", [(3e-9, 30.0), (7e-9, 70.0)])
def test_duty_cycle_is_the_share_above_level(high, percent):
    t, v = pulses(10e-9, high, 6)
    assert duty_cycle(t, v, 0.5) == pytest.approx(percent, abs=1e-6)


def test_duty_cycle_counts_only_periods_after_start():
    early_t, early_v = pulses(10e-9, 2e-9, 3)
    late_t, late_v = pulses(10e-9, 6e-9, 4)
    t = np.concatenate([early_t, early_t[-1] + late_t[1:]])
    v = np.concatenate([early_v, late_v[1:]])
    assert duty_cycle(t, v, 0.5, start=29e-9) == pytest.approx(60.0, abs=1e-6)


def test_duty_cycle_needs_two_rising_edges():
    t, v = pulses(10e-9, 5e-9, 1)
    with pytest.raises(MeasurementError):
        duty_cycle(t, v, 0.5)


@pytest.mark.parametrize("t, v", GARBLED)
def test_duty_cycle_rejects_garbled_waveforms(t, v):
    with pytest.raises(MeasurementError):
        duty_cycle(t, v, 0.5)


# phase errors

def shifted_clock(t, shift, period=8e-9):
    """A 0/1 clock on the grid t with linear edges of 100 ps, rising at k * period + shift."""
    phase = np.mod(t - shift, period)
    return np.clip(np.minimum(phase, period / 2 - phase) / 100e-12, 0.0, 1.0)


@pytest.mark.parametrize("shift", [50e-12, -30e-12])
def test_phase_errors_are_positive_when_feedback_is_late(shift):
    t = np.arange(0, 40e-9, 1e-12)
    ref = shifted_clock(t, 1e-9)
    fb = shifted_clock(t, 1e-9 + shift)
    times, errors = phase_errors(t, ref, fb, 0.5)
    assert times.size == 5
    assert errors == pytest.approx(np.full(5, shift), abs=0.1e-12)


@pytest.mark.parametrize("shift, error", [(3e-9, 3e-9), (5e-9, -3e-9)])
def test_phase_errors_take_the_nearest_reference_edge(shift, error):
    t = np.arange(0, 44e-9, 1e-12)
    ref = shifted_clock(t, 1e-9)
    fb = shifted_clock(t, 1e-9 + shift)
    _, errors = phase_errors(t, ref, fb, 0.5, start=8e-9)
    assert errors == pytest.approx(np.full(errors.size, error), abs=0.1e-12)


def test_phase_errors_keep_feedback_edges_after_start():
    t = np.arange(0, 40e-9, 1e-12)
    ref = shifted_clock(t, 1e-9)
    fb = shifted_clock(t, 1.02e-9)
    times, _ = phase_errors(t, ref, fb, 0.5, start=18e-9)
    assert times == pytest.approx([25.07e-9, 33.07e-9], abs=0.1e-12)


def test_phase_errors_need_edges_on_both_inputs():
    t = np.arange(0, 40e-9, 1e-12)
    clock = shifted_clock(t, 1e-9)
    flat = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        phase_errors(t, flat, clock, 0.5)
    with pytest.raises(MeasurementError):
        phase_errors(t, clock, flat, 0.5)
    with pytest.raises(MeasurementError):
        phase_errors(t, clock, clock, 0.5, start=39e-9)


def test_phase_errors_reject_inputs_of_other_shapes():
    t = np.arange(0, 40e-9, 1e-12)
    clock = shifted_clock(t, 1e-9)
    with pytest.raises(MeasurementError):
        phase_errors(t, clock, clock[:-1], 0.5)
    with pytest.raises(MeasurementError):
        phase_errors(t, clock[1:], clock, 0.5)


# worst

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([2.0, -0.5], 2.0),
    ([-0.5, 2.0], 2.0),
    ([-2.0, 0.5], -2.0),
    ([0.5, -2.0], -2.0),
])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_of_a_table_or_a_single_value():
    assert worst([[1.0, -5.0], [2.0, 3.0]]) == -5.0
    assert worst([[1.0, 2.0], [-3.0, 6.0]]) == 6.0
    assert worst(-4.0) == -4.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0], None, ["a", "b"]])
def test_worst_rejects_missing_or_unfinished_values(values):
    with pytest.raises(MeasurementError):
        worst(values)


# tone amplitude

def test_tone_amplitude_picks_each_tone():
    t = np.arange(0, 40e-9, 2e-12)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 125e6 * t + 0.4) + 0.1 * np.cos(2 * np.pi * 375e6 * t)
    assert tone_amplitude(t, v, 125e6, 4) == pytest.approx(0.3, rel=1e-3)
    assert tone_amplitude(t, v, 375e6, 12) == pytest.approx(0.1, rel=1e-3)
    assert tone_amplitude(t, v, 250e6, 8) == pytest.approx(0.0, abs=1e-4)


def test_tone_amplitude_uses_the_last_cycles():
    t = np.arange(0, 80e-9, 2e-12)
    v = np.where(t < 40e-9, 0.5, 0.2) * np.sin(2 * np.pi * 125e6 * t)
    assert tone_amplitude(t, v, 125e6, 4) == pytest.approx(0.2, rel=1e-3)


def test_tone_amplitude_needs_the_whole_span():
    t = np.arange(0, 20e-9, 2e-12)
    v = np.sin(2 * np.pi * 125e6 * t)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 125e6, 4)


@pytest.mark.parametrize("frequency_hz, cycles", [
    (0.0, 4), (-125e6, 4), (np.nan, 4), (np.inf, 4), (125e6, 0), (125e6, -2), (125e6, 1.5),
])
def test_tone_amplitude_rejects_a_bad_tone_or_count(frequency_hz, cycles):
    t = np.arange(0, 40e-9, 2e-12)
    v = np.sin(2 * np.pi * 125e6 * t)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, frequency_hz, cycles)


@pytest.mark.parametrize("t, v", GARBLED)
def test_tone_amplitude_rejects_garbled_waveforms(t, v):
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 1.0, 1)


# spur

def test_spur_of_a_known_ripple():
    # beta = 180 MHz/V * 1 mV / 125 MHz = 1.44e-3, each sideband beta / 2
    assert spur_dbc(1e-3, 180e6, 125e6) == pytest.approx(20 * math.log10(0.72e-3), abs=1e-9)
    assert spur_dbc(1e-3, 180e6, 125e6) == pytest.approx(-62.853, abs=1e-3)


def test_spur_grows_with_ripple_and_gain_and_falls_with_reference():
    base = spur_dbc(1e-3, 180e6, 125e6)
    assert spur_dbc(2e-3, 180e6, 125e6) - base == pytest.approx(6.0206, abs=1e-4)
    assert spur_dbc(1e-3, 360e6, 125e6) - base == pytest.approx(6.0206, abs=1e-4)
    assert spur_dbc(1e-3, 180e6, 250e6) - base == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("ripple, gain, reference", [
    (0.0, 180e6, 125e6), (-1e-3, 180e6, 125e6), (1e-3, 0.0, 125e6), (1e-3, 180e6, -125e6),
    (np.nan, 180e6, 125e6), (1e-3, np.nan, 125e6), (1e-3, 180e6, np.nan), (np.inf, 180e6, 125e6),
])
def test_spur_rejects_values_that_are_not_positive(ripple, gain, reference):
    with pytest.raises(MeasurementError):
        spur_dbc(ripple, gain, reference)


# cycle count

def test_count_cycles_includes_start_and_excludes_stop():
    t, v = triangle(6)
    assert count_cycles(t, v, 0.5, 2.25, 6.25) == 2
    assert count_cycles(t, v, 0.5, 2.2, 6.3) == 3
    assert count_cycles(t, v, 0.5, 0.0, 100.0) == 6


def test_count_cycles_of_a_window_without_edges_is_zero():
    t, v = triangle(6)
    assert count_cycles(t, v, 0.5, 2.5, 4.0) == 0


@pytest.mark.parametrize("start, stop", [(4.0, 4.0), (5.0, 2.0), (np.nan, 6.0), (0.0, np.nan)])
def test_count_cycles_rejects_an_empty_window(start, stop):
    t, v = triangle(6)
    with pytest.raises(MeasurementError):
        count_cycles(t, v, 0.5, start, stop)


def test_count_cycles_rejects_a_level_that_is_not_a_number():
    t, v = triangle(6)
    with pytest.raises(MeasurementError):
        count_cycles(t, v, np.nan, 0.0, 12.0)


@pytest.mark.parametrize("t, v", GARBLED)
def test_count_cycles_rejects_garbled_waveforms(t, v):
    with pytest.raises(MeasurementError):
        count_cycles(t, v, 0.5, 0.0, 10.0)
