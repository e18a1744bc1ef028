import numpy as np
import pytest

from aalis.loop_model import (Filter, Loop, MeasuredImpedance, ModelError, closed_loop_3db, crossover,
                              frequency_error, model_error_pct, phase_error, phase_margin, phase_step_response)

ICP, KVCO, C1, R = 200e-6, 180e6, 45e-12, 11e3
TREF = 8e-9


def second_order(icp=ICP, r=R, divide=32):
    return Loop(icp, KVCO, divide, Filter(C1, r))


def designed(c3, divide=32):
    return Loop(ICP, KVCO, divide, Filter(C1, R, 0.5e-12, 2e3, c3))


def loop_constants(loop):
    """G = K (1 + s tau) / s^2 for the second-order loop."""
    gain = loop.icp * loop.kvco / (loop.divide * loop.filter.c1)
    return gain, loop.filter.r * loop.filter.c1


def closed_loop_poles(loop):
    gain, tau = loop_constants(loop)
    return np.roots([1, gain * tau, gain]).astype(complex)


# second-order loop against hand formulas

@pytest.mark.parametrize("icp", [100e-6, 200e-6])
def test_second_order_crossover_and_margin(icp):
    loop = second_order(icp)
    gain, tau = loop_constants(loop)
    # |G| = 1 gives w^4 = K^2 (1 + w^2 tau^2)
    omega = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    assert crossover(loop) == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    assert phase_margin(loop) == pytest.approx(np.degrees(np.arctan(omega * tau)), abs=1e-6)


def test_second_order_design_figures():
    loop = second_order()
    assert crossover(loop) == pytest.approx(1.995e6, rel=1e-3)
    assert phase_margin(loop) == pytest.approx(80.84, abs=0.01)


def test_second_order_closed_loop_3db():
    loop = second_order()
    gain, tau = loop_constants(loop)
    # |K (1 + s tau) / (s^2 + K tau s + K)|^2 = 1/2
    b = 2 * gain + gain ** 2 * tau ** 2
    omega = np.sqrt((b + np.sqrt(b ** 2 + 4 * gain ** 2)) / 2)
    assert closed_loop_3db(loop) == pytest.approx(omega / (2 * np.pi), rel=1e-6)


@pytest.mark.parametrize("r", [R, 3e3], ids=["overdamped", "underdamped"])
@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_second_order_phase_step(r, step):
    loop = second_order(r=r)
    p1, p2 = closed_loop_poles(loop)
    times, errors = phase_step_response(loop, 400, step)
    # E(s) = s / ((s - p1)(s - p2)) for a unit step
    expected = step * ((p1 * np.exp(p1 * times) - p2 * np.exp(p2 * times)) / (p1 - p2)).real
    assert np.diff(times) == pytest.approx(TREF)
    assert errors[0] == pytest.approx(step)
    assert np.max(np.abs(errors - expected)) < 1e-6 * abs(step)


def test_second_order_frequency_step():
    loop = second_order()
    p1, p2 = closed_loop_poles(loop)
    times = np.arange(400) * TREF
    offset = 50e6
    # a fast oscillator brings fb early
    slope = -offset / (32 * 125e6)
    expected = slope * ((np.exp(p1 * times) - np.exp(p2 * times)) / (p1 - p2)).real
    errors = frequency_error(loop, times, offset)
    assert errors[50] < 0
    assert np.max(np.abs(errors - expected)) < 1e-6 * np.max(np.abs(expected))


def test_unstable_loop_raises():
    with pytest.raises(ModelError):
        phase_error(second_order(r=0.0), [0.0, 1e-7])


# third-order filter

def test_third_order_impedance_from_nodal_equations():
    third = Filter(C1, R, 0.5e-12, 2e3, 0.9e-12)
    for frequency in (1e5, 2e6, 3e7):
        s = 2j * np.pi * frequency
        # nodes vctrl and vtune, and the node between R and C1
        admittance = np.array([
            [1 / R + s * 0.5e-12 + 1 / 2e3, -1 / 2e3, -1 / R],
            [-1 / 2e3, 1 / 2e3 + s * 0.9e-12, 0],
            [-1 / R, 0, 1 / R + s * C1],
        ])
        voltages = np.linalg.solve(admittance, [1, 0, 0])
        assert third.impedance(frequency) == pytest.approx(voltages[1], rel=1e-9)

        numerator, denominator = third.polynomials(2 * np.pi * 1e6)
        p = frequency / 1e6 * 1j
        assert numerator(p) / denominator(p) == pytest.approx(voltages[1], rel=1e-9)


@pytest.mark.parametrize("values", [(0.0, R), (-C1, R), (C1, -R), (C1, float("nan")), (C1, R, "0.5p")])
def test_bad_filter_raises(values):
    with pytest.raises(ModelError):
        Filter(*values)


@pytest.mark.parametrize("values", [(0.0, KVCO, 32), (ICP, -KVCO, 32), (ICP, KVCO, 0), (ICP, KVCO, 31.5), (ICP, KVCO, None)])
def test_bad_loop_raises(values):
    with pytest.raises(ModelError):
        Loop(*values, Filter(C1, R))


def test_loop_without_impedance_raises():
    with pytest.raises(ModelError):
        Loop(ICP, KVCO, 32, (C1, R))


# design values

@pytest.mark.parametrize("c3", [0.6e-12, 0.9e-12, 1.2e-12])
def test_design_figures(c3):
    loop = designed(c3)
    assert crossover(loop) == pytest.approx(1.9e6, rel=0.06)
    assert phase_margin(loop) == pytest.approx(69, abs=3)
    assert 1.3 < closed_loop_3db(loop) / crossover(loop) < 1.5


# known answers, each checked against a nodal solution and a bisection on |G| = 1

@pytest.mark.parametrize("kvco,c3,bandwidth,margin,closed", [
    (180e6, 0.9e-12, 1.9022e6, 69.103, 2.7031e6),
    (342e6, 1.2e-12, 3.3462e6, 61.223, 5.4008e6),
], ids=["middle band", "steepest segment"])
def test_known_answers(kvco, c3, bandwidth, margin, closed):
    loop = Loop(ICP, kvco, 32, Filter(C1, R, 0.5e-12, 2e3, c3))
    assert crossover(loop) == pytest.approx(bandwidth, rel=2e-4)
    assert phase_margin(loop) == pytest.approx(margin, abs=0.01)
    assert closed_loop_3db(loop) == pytest.approx(closed, rel=2e-4)


def test_known_answer_from_measured_samples():
    # 20 points a decade, as the filter's AC run writes them
    third = Filter(C1, R, 0.5e-12, 2e3, 1.2e-12)
    frequency = np.logspace(4, 10, 121)
    loop = Loop(ICP, 342e6, 32, MeasuredImpedance(frequency, third.impedance(frequency)))
    assert crossover(loop) == pytest.approx(3.3462e6, rel=1e-3)
    assert phase_margin(loop) == pytest.approx(61.223, abs=0.05)


def test_larger_varactor_node_costs_margin():
    assert phase_margin(designed(1.2e-12)) < phase_margin(designed(0.6e-12)) - 4


# measured impedance

@pytest.fixture
def measured():
    third = Filter(C1, R, 0.5e-12, 2e3, 1.2e-12)
    frequency = np.geomspace(1e3, 1e11, 801)
    return Loop(ICP, KVCO, 32, third), Loop(ICP, KVCO, 32, MeasuredImpedance(frequency, third.impedance(frequency)))


def test_measured_impedance_matches_the_filter(measured):
    exact, sampled = measured
    assert crossover(sampled) == pytest.approx(crossover(exact), rel=1e-4)
    assert phase_margin(sampled) == pytest.approx(phase_margin(exact), abs=0.01)
    assert closed_loop_3db(sampled) == pytest.approx(closed_loop_3db(exact), rel=1e-4)


def test_measured_impedance_step_responses(measured):
    exact, sampled = measured
    times, errors = phase_step_response(sampled, 500)
    assert np.max(np.abs(errors - phase_error(exact, times))) < 1e-3 * 1e-9
    ramp = frequency_error(exact, times, 50e6)
    assert np.max(np.abs(frequency_error(sampled, times, 50e6) - ramp)) < 1e-3 * np.max(np.abs(ramp))


def test_measured_impedance_outside_span_raises(measured):
    _, sampled = measured
    with pytest.raises(ModelError):
        sampled.filter.impedance(10.0)


@pytest.mark.parametrize("frequency,impedance", [
    ([1e3, 1e4], [1.0, 2.0, 3.0]),
    ([1e3], [1.0]),
    ([1e4, 1e3], [1.0, 2.0]),
    ([0.0, 1e3], [1.0, 2.0]),
    ([1e3, 1e4], [1.0, np.nan]),
    ([1e3, 1e4], [1.0, 0.0]),
])
def test_garbled_measured_impedance_raises(frequency, impedance):
    with pytest.raises(ModelError):
        MeasuredImpedance(frequency, impedance)


# comparison with a run

def test_model_error_of_the_model_itself_is_zero():
    loop = designed(0.9e-12)
    times, errors = phase_step_response(loop, 200)
    assert model_error_pct(loop, times, errors) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first,last", [(0.1e-9, 0.3e-9), (0.3e-9, 0.1e-9)])
def test_model_error_takes_the_largest_gap(first, last):
    loop = designed(0.9e-12)
    times, errors = phase_step_response(loop, 200)
    run = errors.copy()
    run[0] += first
    run[-1] -= last
    assert model_error_pct(loop, times, run) == pytest.approx(30)


def test_model_error_of_a_run_of_the_wrong_sign():
    loop = designed(0.9e-12)
    times, errors = phase_step_response(loop, 200)
    assert model_error_pct(loop, times, -errors) == pytest.approx(200)
    assert model_error_pct(loop, times, -errors, step=-1e-9) == pytest.approx(0, abs=1e-9)


def test_model_error_uses_the_run_times():
    loop = designed(0.9e-12)
    times = np.arange(100) * TREF + TREF / 2
    errors = phase_error(loop, times)
    assert model_error_pct(loop, times, errors) == pytest.approx(0, abs=1e-9)
    assert model_error_pct(loop, times - TREF / 2, errors) > 3


@pytest.mark.parametrize("times,errors,step", [
    ([], [], 1e-9),
    ([0.0, 8e-9], [1e-9], 1e-9),
    ([0.0, 8e-9], [1e-9, np.nan], 1e-9),
    ([-8e-9, 0.0], [1e-9, 1e-9], 1e-9),
    ([0.0, 8e-9], [1e-9, 0.9e-9], 0.0),
    ([0.0, 8e-9], [1e-9, 0.9e-9], None),
])
def test_garbled_run_raises(times, errors, step):
    with pytest.raises(ModelError):
        model_error_pct(designed(0.9e-12), times, errors, step)
