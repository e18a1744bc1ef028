from pathlib import Path

import numpy as np
import pytest

from aalis import loop_model, noise
from aalis.spice import SimulationError

CASES = Path(__file__).parent / "cases"


# a noise plot in the form ngspice writes with set filetype=ascii: two points, and the output total
# (5e-11) equal to the sum of the two devices' totals (4e-11 and 3e-11, the _ic part repeating its
# device's total); written by the tests, because the project commits no simulator output files
SMALL_RAW_VALUES = (1.0e-09, 4.0e-11, 4.0e-11, 3.0e-11, 5.0e-11)


def small_raw(directory, values=SMALL_RAW_VALUES):
    """Write the two-point noise plot to directory and return its path."""
    lines = [
        "Title: * a hand-written noise plot in the form ngspice writes with set filetype=ascii",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        "No. Variables: 6",
        "No. Points: 2",
        "Variables:",
        "\t0\tfrequency\tfrequency grid=3",
        "\t1\tinoise_spectrum\tvoltage-density",
        "\t2\tonoise_q.xvco.xq1.qnpn13g2\tvoltage-density",
        "\t3\tonoise_q.xvco.xq1.qnpn13g2_ic\tvoltage-density",
        "\t4\tonoise_r.xcoil.r1\tvoltage-density",
        "\t5\tonoise_spectrum\tvoltage-density",
        "Values:",
    ]
    for index, frequency in enumerate((1e3, 1e6)):
        lines += [""] if index else []
        lines.append(f" {index}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for value in values]
    path = Path(directory) / "noise_small.raw"
    path.write_text("\n".join(lines) + "\n")
    return path
FREF = 125e6


class Resistor:
    """A filter of one resistance, which makes the loop first order: G = fc / (j f)."""

    span = (1.0, 1e12)

    def __init__(self, resistance):
        self.resistance = resistance

    def impedance(self, frequency):
        return np.full(np.shape(frequency), self.resistance, dtype=complex)


def first_order(crossover, divide=32, icp=200e-6, kvco=200e6):
    resistance = 2 * np.pi * divide * crossover / (icp * kvco)
    return loop_model.Loop(icp, kvco, divide, Resistor(resistance))


def arctangents(crossover, band=noise.BAND):
    low, high = band
    return np.arctan(high / crossover) - np.arctan(low / crossover)


# integration over the band

def test_integral_of_a_flat_density_is_its_level_times_the_band():
    frequency = np.geomspace(1e3, 1e9, 601)
    assert noise.integrate(frequency, np.full(frequency.size, 3e-20)) == pytest.approx(3e-20 * (62.5e6 - 1e4), rel=1e-9, abs=0)


def test_integral_of_a_falling_density_matches_its_closed_form():
    frequency = np.geomspace(1e3, 1e9, 2001)
    density = 1e-10 / frequency ** 2
    expected = 1e-10 * (1 / 1e4 - 1 / 62.5e6)
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("frequency, density", [
    (np.geomspace(2e4, 1e9, 50), np.ones(50)),
    (np.geomspace(1e3, 1e7, 50), np.ones(50)),
    (np.geomspace(1e3, 1e9, 50), -np.ones(50)),
    (np.geomspace(1e3, 1e9, 50), np.full(50, np.nan)),
    (np.geomspace(1e3, 1e9, 50)[::-1], np.ones(50)),
    (np.geomspace(1e3, 1e9, 50), np.ones(49)),
])
def test_integral_refuses_garbled_input(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density)


# closed-loop weighting against a first-order loop

def test_white_pump_current_through_a_first_order_loop():
    crossover = 2e6
    loop = first_order(crossover)
    frequency = noise.offsets()
    density = np.full(frequency.size, 4e-23)
    timing = noise.pump_timing(frequency, density, loop)
    expected = 4e-23 / (loop.icp * FREF) ** 2 * crossover * arctangents(crossover)
    assert noise.jitter(frequency, timing) ** 2 == pytest.approx(expected, rel=2e-3, abs=0)


def test_white_phase_noise_at_the_detector_input_is_low_passed():
    crossover = 1.5e6
    loop = first_order(crossover)
    frequency = noise.offsets()
    timing = noise.reference_timing(frequency, np.full(frequency.size, 1e-30), loop)
    expected = 1e-30 * crossover * arctangents(crossover)
    assert noise.jitter(frequency, timing) ** 2 == pytest.approx(expected, rel=2e-3, abs=0)


def test_oscillator_phase_noise_is_high_passed():
    crossover = 2.5e6
    loop = first_order(crossover)
    frequency = noise.offsets()
    level, corner = 1e-11, 1e6
    timing = noise.vco_timing(frequency, level * (corner / frequency) ** 2, loop)
    carrier = 32 * FREF
    expected = 2 * level * corner ** 2 / crossover * arctangents(crossover) / (2 * np.pi * carrier) ** 2
    assert noise.jitter(frequency, timing) ** 2 == pytest.approx(expected, rel=2e-3, abs=0)


def test_vtune_noise_is_high_passed_frequency_modulation():
    crossover = 2e6
    loop = first_order(crossover)
    frequency = noise.offsets()
    timing = noise.tune_timing(frequency, np.full(frequency.size, 2e-16), loop)
    carrier = 32 * FREF
    expected = loop.kvco ** 2 * 2e-16 / crossover * arctangents(crossover) / (2 * np.pi * carrier) ** 2
    assert noise.jitter(frequency, timing) ** 2 == pytest.approx(expected, rel=2e-3, abs=0)


def test_a_real_filter_loop_weights_pump_noise_by_g_over_one_plus_g():
    divide, icp, kvco = 32, 200e-6, 180e6
    loop = loop_model.Loop(icp, kvco, divide, loop_model.Filter(45e-12, 11e3, 0.5e-12, 2e3, 0.9e-12))
    frequency = noise.offsets()
    gain = loop.open_loop(frequency)
    timing = noise.pump_timing(frequency, np.full(frequency.size, 1e-23), loop)
    assert timing == pytest.approx(1e-23 * np.abs(gain / (1 + gain)) ** 2 / (icp * FREF) ** 2, rel=1e-12, abs=0)
    wrong = 1e-23 * np.abs(gain / (1 - gain)) ** 2 / (icp * FREF) ** 2
    assert np.max(np.abs(timing / wrong - 1)) > 0.2


# additive edge noise

def test_sampled_node_noise_puts_its_whole_variance_below_half_the_rate():
    noise_frequency = np.geomspace(1e3, 1e11, 801)
    corner = 5e9
    density = np.sqrt(1e-18 / (1 + (noise_frequency / corner) ** 2))
    rate, edge = 1e9, 20e9
    variance = 1e-18 * corner * (np.arctan(1e11 / corner) - np.arctan(1e3 / corner))
    frequency = np.geomspace(1e3, rate / 2, 2001)
    timing = noise.sampled_timing(frequency, noise_frequency, density, edge, rate)
    assert noise.integrate(frequency, timing, (1e3, rate / 2)) == pytest.approx(variance / edge ** 2, rel=5e-3, abs=0)


@pytest.mark.parametrize("slew, rate", [(0.0, 1e9), (-1e10, 1e9), (np.nan, 1e9), (1e10, 0.0)])
def test_sampled_noise_refuses_a_bad_slew_or_rate(slew, rate):
    grid = np.geomspace(1e3, 1e11, 81)
    with pytest.raises(noise.NoiseError):
        noise.sampled_timing(noise.offsets(), grid, np.full(grid.size, 1e-9), slew, rate)


def test_pulsed_white_current_scales_with_the_on_time():
    white = np.full(5, 4e-22)
    density = noise.pulsed_current(white, np.zeros(5), 0.03, 4e-22, 0.0)
    assert density == pytest.approx(np.full(5, 0.03 * 4e-22), rel=1e-12, abs=0)
    flicker = noise.pulsed_current(np.full(5, 1e-20), np.zeros(5), 0.03, 0.0, 0.0)
    assert flicker == pytest.approx(np.full(5, 0.03 ** 2 * 1e-20), rel=1e-12, abs=0)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, 1.5])
def test_pulsed_current_refuses_a_duty_outside_zero_to_one(duty):
    with pytest.raises(noise.NoiseError):
        noise.pulsed_current(np.ones(3), np.ones(3), duty, 1.0, 1.0)


# impulse sensitivity

def test_the_rms_of_a_fitted_sine_is_its_peak_over_root_two():
    phase = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    coefficients = noise.fit_isf(phase, 3e12 * np.sin(phase + 0.4))
    assert noise.isf_rms(coefficients) == pytest.approx(3e12 / np.sqrt(2), rel=1e-9, abs=0)
    assert coefficients[0] == pytest.approx(0.0, abs=1e-3)


def test_a_sensitivity_with_a_mean_keeps_it():
    phase = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    coefficients = noise.fit_isf(phase, 1e12 * np.cos(phase) + 2e11)
    assert coefficients[0] == pytest.approx(2e11, rel=1e-9, abs=0)
    assert noise.isf_rms(coefficients) == pytest.approx(np.sqrt(0.5e24 + 4e22), rel=1e-9, abs=0)


@pytest.mark.parametrize("factor", [0.8, 1.0, 1.25])
def test_larger_kicks_are_judged_by_their_scale_on_the_fitted_series(factor):
    phase = np.linspace(0, 2 * np.pi, 26, endpoint=False) + 0.1
    sensitivity = 1e12 * np.cos(phase) + 3e11 * np.sin(2 * phase)
    charges = np.array([10e-15] * 20 + [20e-15] * 6)
    sensitivity[20:] *= factor
    coefficients, scale = noise.charge_scale(phase, sensitivity, charges)
    assert scale == pytest.approx(factor, rel=1e-9, abs=0)
    assert noise.isf_rms(coefficients) == pytest.approx(np.sqrt((1e24 + 9e22) / 2), rel=1e-9, abs=0)


def test_linearity_needs_larger_kicks():
    phase = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    with pytest.raises(noise.NoiseError):
        noise.charge_scale(phase, np.cos(phase), np.full(20, 10e-15))


def test_too_few_kicks_cannot_fix_the_series():
    phase = np.linspace(0, 2 * np.pi, 10, endpoint=False)
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(phase, np.sin(phase))


def test_white_tank_noise_through_a_sine_sensitivity():
    phases = 24
    sensitivity = 1.5e12 * np.sin(2 * np.pi * np.arange(phases) / phases)
    grid = np.geomspace(1e3, 1e11, 81)
    spectra = np.full((phases, 1, grid.size), 2e-22)
    frequency = np.array([1e5, 1e6, 1e7])
    result = noise.tank_phase_noise(sensitivity, spectra, np.ones((phases, 1)), grid, 4e9, frequency)
    expected = 1.5e12 ** 2 / 2 * 2e-22 / (2 * (2 * np.pi * frequency) ** 2)
    assert result == pytest.approx(expected, rel=1e-9, abs=0)


def test_flicker_folds_in_through_the_mean_of_sensitivity_times_amplitude():
    phases = 24
    phase = 2 * np.pi * np.arange(phases) / phases
    sensitivity = 1e12 * np.sin(phase)
    grid = np.geomspace(1e3, 1e11, 81)
    amplitude = np.abs(np.sin(phase))
    flicker = 1e-20 * (1e6 / grid)
    spectra = (amplitude ** 2)[:, None, None] * flicker[None, None, :]
    steered = np.where(np.sin(phase) >= 0, 1.0, -1.0)[:, None]
    frequency = np.array([1e4, 1e5])
    result = noise.tank_phase_noise(sensitivity, spectra, steered, grid, 4e9, frequency)
    mean = np.mean(sensitivity * steered[:, 0] * amplitude)
    baseband = mean ** 2 * 1e-20 * (1e6 / frequency)
    harmonic = np.mean(sensitivity ** 2 * amplitude ** 2 * 1e-20 * 1e6 / 4e9) - (mean ** 2) * 1e-20 * 1e6 / 4e9
    expected = (baseband + harmonic) / (2 * (2 * np.pi * frequency) ** 2)
    assert result == pytest.approx(expected, rel=1e-6, abs=0)

    # the same noise with its sign left alone cancels over the cycle
    unsteered = noise.tank_phase_noise(sensitivity, spectra, np.ones((phases, 1)), grid, 4e9, frequency)
    assert np.all(unsteered < 0.01 * result)


def test_tank_noise_refuses_signs_that_are_not_plus_or_minus_one():
    grid = np.geomspace(1e3, 1e11, 11)
    with pytest.raises(noise.NoiseError):
        noise.tank_phase_noise(np.ones(4), np.ones((4, 1, 11)), np.full((4, 1), 0.5), grid, 4e9, np.array([1e6]))


def synthetic_tank(kicks, shifts, period=250e-12, drift=2e-6, step=2e-12, stop=None):
    """A sine whose zero crossings move by shifts at the kick times, on a slowly drifting period."""
    stop = stop or kicks[-1] + 8 * period
    t = np.arange(0, stop, step)
    delay = np.zeros(t.size)
    for kick, shift in zip(kicks, shifts):
        delay += np.where(t > kick, shift, 0.0)
    phase = 2 * np.pi * (t - delay) / period * (1 - drift * t / stop)
    return t, np.sin(phase)


def test_kick_shifts_recover_known_steps_on_a_drifting_run():
    period = 250e-12
    kicks = 4e-9 + np.arange(12) * 6.1 * period
    shifts = 300e-15 * np.sin(np.arange(12))
    t, v = synthetic_tank(kicks, shifts, period)
    found, residual = noise.kick_shifts(t, v, kicks, period)
    assert found == pytest.approx(shifts, abs=3e-15)
    assert residual < 3e-15


def test_a_later_crossing_is_a_positive_shift():
    period = 250e-12
    kicks = 4e-9 + np.arange(3) * 6.1 * period
    t, v = synthetic_tank(kicks, [500e-15, -200e-15, 0.0], period)
    found, _ = noise.kick_shifts(t, v, kicks, period)
    assert found[0] > 0 and found[1] < 0


def test_kick_phase_counts_from_the_rising_crossing():
    period = 250e-12
    t = np.arange(0, 3e-9, 1e-13)
    v = np.sin(2 * np.pi * t / period)
    kicks = np.array([2e-9 + period / 12, 2.5e-9 + 3 * period / 4])
    assert noise.kick_phases(t, v, kicks) == pytest.approx([np.pi / 6, 3 * np.pi / 2], abs=1e-3)


def test_a_kick_that_doubles_a_crossing_is_refused():
    period = 250e-12
    kicks = np.array([4e-9])
    t, v = synthetic_tank(kicks, [0.0], period)
    v[(t > 4.1e-9) & (t < 4.11e-9)] *= -1
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(t, v, kicks, period)


def test_a_run_that_ends_at_the_last_kick_is_refused():
    period = 250e-12
    kicks = 4e-9 + np.arange(3) * 6.1 * period
    t, v = synthetic_tank(kicks, [1e-13] * 3, period, stop=kicks[-1] + period)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(t, v, kicks, period)


# ngspice files

def test_device_spectra_of_a_noise_raw_file(tmp_path):
    plot = noise.read_raw(small_raw(tmp_path))[0]
    frequency, totals = noise.device_spectra(plot)
    assert frequency == pytest.approx([1e3, 1e6])
    assert sorted(totals) == ["q.xvco.xq1.qnpn13g2_ic", "r.xcoil.r1"]
    assert totals["r.xcoil.r1"] == pytest.approx([3e-11, 3e-11], rel=1e-6, abs=0)
    assert noise.device_name("q.xvco.xq1.qnpn13g2_ic") == "xvco.xq1"


def test_device_spectra_that_do_not_add_up_are_refused(tmp_path):
    text = small_raw(tmp_path).read_text().replace("5.000000000000000e-11", "9.000000000000000e-11")
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        noise.device_spectra(noise.read_raw(path)[0])


def test_a_truncated_raw_file_is_refused(tmp_path):
    lines = small_raw(tmp_path).read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(lines[:-3]))
    with pytest.raises(SimulationError):
        noise.read_raw(path)


def test_a_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "absent.raw")


# the budget

def estimate_of(levels):
    frequency = noise.offsets(20)
    timing = {source: np.full(frequency.size, level) for source, level in levels.items()}
    return noise.Estimate(32, None, None, frequency, timing, {})


def test_budget_total_is_the_root_sum_of_squares():
    levels = {"vco": 4e-33, "pump": 1e-33, "filter": 2e-34, "divider": 3e-34, "output": 1e-34}
    figures = estimate_of(levels).jitter()
    band = noise.BAND[1] - noise.BAND[0]
    for source, level in levels.items():
        assert figures[source] == pytest.approx(np.sqrt(level * band), rel=1e-6, abs=0)
    assert figures["total"] == pytest.approx(np.sqrt(sum(levels.values()) * band), rel=1e-6, abs=0)


def test_a_budget_with_a_source_missing_gives_no_total():
    with pytest.raises(noise.NoiseError):
        estimate_of({"vco": 4e-33, "pump": 1e-33, "filter": 2e-34, "divider": 3e-34}).jitter()


def test_a_budget_with_a_zero_source_gives_no_total():
    with pytest.raises(noise.NoiseError):
        estimate_of({"vco": 4e-33, "pump": 0.0, "filter": 2e-34, "divider": 3e-34, "output": 1e-34}).jitter()


@pytest.mark.parametrize("order", [(31, 32), (32, 31)])
def test_the_worse_n_is_picked_in_either_order(order):
    totals = {31: 0.61e-12, 32: 0.58e-12}
    assert noise.worse({divide: {"total": totals[divide]} for divide in order}) == 31


def test_a_budget_without_a_total_cannot_be_judged():
    with pytest.raises(noise.NoiseError):
        noise.worse({31: {"vco": 1e-13}, 32: {"total": 1e-13}})


# stage decks from the netlist

STAGES = (CASES / "noise_stages.sp").read_text()


def test_part_keeps_the_named_devices_and_moves_a_supply():
    text, ports = noise.part(STAGES, "latch", ("xrmp", "xqtp", "xqtail"), "piece", {"xrmp": {"vcc": "data"}})
    lines = text.splitlines()
    assert lines[0] == f".subckt piece {' '.join(ports)}"
    assert ports == ["vss", "iref", "out_n", "data"]
    assert "xrmp data master_p vss rppd w=1u l=3.6u" in lines
    assert "xqtp out_n master_p track vss npn13G2 Nx=1" in lines
    assert lines[-1] == ".ends piece"
    assert not any("xrsp" in line for line in lines)


def test_part_exposes_inner_nodes_asked_for():
    _, ports = noise.part(STAGES, "chain", ("xn2", "xp2"), "piece", inner=("mid", "out", "absent"))
    assert ports == ["vdd", "vss", "out", "mid"]


@pytest.mark.parametrize("block, instances", [("latch", ("xqref", "xqnone")), ("absent", ("xqref",))])
def test_part_refuses_a_device_or_block_that_is_not_there(block, instances):
    with pytest.raises(noise.NoiseError):
        noise.part(STAGES, block, instances, "piece")


def test_a_device_that_is_not_a_kit_device_is_refused():
    text = STAGES.replace("xrtail etail vss vss rppd", "xrtail etail vss vss mystery")
    with pytest.raises(noise.NoiseError):
        noise.block_devices(text, "latch")


def test_the_last_inverter_is_found_by_its_gate_and_drain():
    text, ports = noise.inverter(STAGES, "chain", "mid", "out", "last")
    assert ports == ["vdd", "vss", "out", "mid"]
    assert sorted(line.split()[0] for line in text.splitlines()[1:-1]) == ["xn2", "xp2"]


def test_half_an_inverter_is_refused():
    with pytest.raises(noise.NoiseError):
        noise.inverter(STAGES, "chain", "mid", "half", "last")


def test_gate_loads_put_each_gate_on_the_node_with_the_rest_on_its_rail():
    lines = noise.gate_loads(STAGES, "chain", "out", "load")
    assert lines == ["xnl_load 0 load 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
                     "xpl_load vdd load vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1"]
    with pytest.raises(noise.NoiseError):
        noise.gate_loads(STAGES, "chain", "vss", "load")


def test_an_instance_connects_every_port_by_name_or_fails():
    line = noise.instance_line("xpre", "piece", ["vss", "out_n", "data"], {"vss": "0", "out_n": "pre_n", "data": "level"})
    assert line == "xpre 0 pre_n level piece"
    with pytest.raises(noise.NoiseError):
        noise.instance_line("xpre", "piece", ["vss", "iref"], {"vss": "0"})


@pytest.mark.parametrize("value, check", [
    (0.004, "balanced"), (-0.004, "balanced"), (-0.3, "clock"), (0.61, "half"), (0.41, "level")])
def test_an_operating_level_where_the_edge_is_made_passes(value, check):
    assert noise.operating_level(value, check, 1.2, "stage") == value


@pytest.mark.parametrize("value, check", [
    (0.02, "balanced"), (-0.02, "balanced"), (0.3, "clock"), (-0.1, "clock"), (0.7, "half"), (0.5, "half"),
    (None, "half"), (float("nan"), "level"), (0.6, "other")])
def test_an_operating_level_off_its_point_or_missing_fails(value, check):
    with pytest.raises(noise.NoiseError):
        noise.operating_level(value, check, 1.2, "stage")


# shared oscillator runs

@pytest.mark.parametrize("order", [(31, 32), (32, 31)])
def test_lock_points_share_runs_only_in_one_band_and_close(order):
    locks = {31: noise.Lock(31, 4, 0.60, 2e8), 32: noise.Lock(32, 4, 0.63, 2e8)}
    assert noise.shared_runs({divide: locks[divide] for divide in order}) == {31: 31, 32: 31}
    apart = {31: noise.Lock(31, 4, 0.60, 2e8), 32: noise.Lock(32, 4, 0.70, 2e8)}
    assert noise.shared_runs({divide: apart[divide] for divide in order}) == {31: 31, 32: 32}
    bands = {31: noise.Lock(31, 4, 0.60, 2e8), 32: noise.Lock(32, 3, 0.60, 2e8)}
    assert noise.shared_runs({divide: bands[divide] for divide in order}) == {31: 31, 32: 32}


# stage timing

def white_stage(level=1e-16):
    grid = np.geomspace(noise.NOISE_START, noise.NOISE_STOP, 81)
    return grid, np.full(grid.size, np.sqrt(level))


def test_an_output_stage_adds_its_sampled_white_noise_over_its_slew():
    grid, density = white_stage()
    frequency = noise.offsets(20)
    loop = first_order(2e6)
    rate = loop.divide * FREF / noise.OUTPUT_DIVIDE
    slews = {"edge": ("output", 2e10, "plain")}
    divider, output, table = noise.stage_timing(frequency, (grid, {"plain": density}), slews, loop, (grid, {}))
    folded = 1e-16 * (noise.NOISE_STOP - rate / 2)
    expected = (1e-16 + 2 * folded / rate) / 2e10 ** 2 * (noise.BAND[1] - noise.BAND[0])
    assert noise.jitter(frequency, output) ** 2 == pytest.approx(expected, rel=1e-3, abs=0)
    assert np.all(divider == 0)
    path, slew, sigma = table["edge"]
    assert (path, slew) == ("output", 2e10)
    assert sigma == pytest.approx(np.sqrt(1e-16 * (noise.NOISE_STOP - noise.NOISE_START)), rel=1e-2, abs=0)


def test_a_divider_stage_is_low_passed_and_inverting_stages_add_up():
    grid, density = white_stage()
    frequency = noise.offsets(20)
    crossover = 1.5e6
    loop = first_order(crossover)
    slews = {"edge": ("divider", 1e10, "counters")}
    divider, output, _ = noise.stage_timing(frequency, (grid, {"counters": density}), slews, loop, (grid, {}))
    folded = 1e-16 * (noise.NOISE_STOP - FREF / 2)
    edge = noise.INVERTING_STAGES["counters"] * (1e-16 + 2 * folded / FREF) / 1e10 ** 2
    assert noise.INVERTING_STAGES["counters"] == 3
    assert noise.jitter(frequency, divider) ** 2 == pytest.approx(edge * crossover * arctangents(crossover), rel=3e-3, abs=0)
    assert np.all(output == 0)


def test_a_stage_with_no_spectrum_fails():
    grid, density = white_stage()
    with pytest.raises(KeyError):
        noise.stage_timing(noise.offsets(20), (grid, {"plain": density}), {"edge": ("output", 1e10, "other")},
                           first_order(2e6), (grid, {}))


# spectra file and plot

def estimates_of(levels_by_divide):
    frequency = noise.offsets(20)
    return {divide: noise.Estimate(divide, None, None, frequency,
                                   {source: np.full(frequency.size, level) for source in noise.SOURCES},
                                   {"vco_free_running": np.full(frequency.size, 1e-11)})
            for divide, level in levels_by_divide.items()}


def test_spectra_file_reads_back_what_was_written(tmp_path):
    path = tmp_path / "phase_noise.csv"
    noise.write_spectra(path, estimates_of({31: 1e-33, 32: 4e-33}), "model bench, corner tt, schematic, estimate")
    note, spectra = noise.read_spectra(path)
    assert note == "model bench, corner tt, schematic, estimate"
    assert sorted(spectra) == [31, 32]
    frequency, curves = spectra[32]
    level = 10 * np.log10(4e-33 * (2 * np.pi * 32 * FREF) ** 2 / 2)
    assert curves["vco"] == pytest.approx(level, abs=1e-3)
    assert curves["total"] == pytest.approx(level + 10 * np.log10(5), abs=1e-3)
    assert frequency[0] == pytest.approx(noise.BAND[0])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vco_dbc_hz", "oscillator_dbc_hz"),
    lambda text: text.replace("# ", ""),
    lambda text: text.rsplit("\n", 3)[0] + "\n32,1e9,1,2,3\n",
    lambda text: text.replace("-1", "nan", 1),
])
def test_a_garbled_spectra_file_is_refused(tmp_path, edit):
    path = tmp_path / "phase_noise.csv"
    noise.write_spectra(path, estimates_of({32: 1e-33}), "note")
    path.write_text(edit(path.read_text()))
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(path)


def test_the_plot_is_drawn_at_n_32_and_needs_it(tmp_path):
    path = tmp_path / "phase_noise.csv"
    noise.write_spectra(path, estimates_of({31: 1e-33, 32: 2e-33}), "model bench, corner tt, schematic, estimate")
    noise.draw(path, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000
    noise.write_spectra(path, estimates_of({31: 1e-33}), "note")
    with pytest.raises(noise.NoiseError):
        noise.draw(path, tmp_path / "other.png")
    with pytest.raises(noise.NoiseError):
        noise.draw(tmp_path / "absent.csv", tmp_path / "other.png")


def test_free_running_level_in_dbc():
    estimate = estimates_of({32: 1e-33})[32]
    assert noise.free_running_dbc(estimate, 1e6) == pytest.approx(-110.0)
    with pytest.raises(noise.NoiseError):
        noise.free_running_dbc(estimate, 1e9)


# the model bench's report

def bench_estimates(levels_by_divide):
    frequency = noise.offsets(20)
    sensitivity = noise.Sensitivity(np.array([1e11, 1e12, 0.0]), None, None, None, 1e-15, 0.99, 250e-12, {})
    results = {}
    for divide, levels in levels_by_divide.items():
        timing = {source: np.full(frequency.size, level) for source, level in zip(noise.SOURCES, levels)}
        details = {"sensitivity": sensitivity, "duty": 0.026, "stages": {"prescaler": ("divider", 1.5e10, 2e-3)},
                   "vco_free_running": np.full(frequency.size, 1e-11), "bandwidth": 2e6, "shared_with": divide}
        results[divide] = noise.Estimate(divide, noise.Lock(divide, 3, 0.6, 2.5e8), first_order(2e6, divide),
                                         frequency, timing, details)
    return results


@pytest.mark.parametrize("order", [(31, 32), (32, 31)])
def test_the_bench_prints_the_worse_n_with_its_own_sources(tmp_path, capsys, order):
    from types import SimpleNamespace
    from benches import model

    levels = {31: (4e-33, 1e-33, 2e-34, 3e-34, 1e-34), 32: (1e-33, 3e-33, 2e-34, 3e-34, 1e-34)}
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* prescaler, extracted by Magic\n.subckt prescaler a b\n.ends prescaler\n")
    workspace = SimpleNamespace(corner="tt", directory=tmp_path, netlist=netlist)
    model.report_jitter(workspace, bench_estimates({divide: levels[divide] for divide in order}))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
                   and not line.startswith("N = "))
    band = noise.BAND[1] - noise.BAND[0]
    assert float(printed["jitter_n"]) == 31
    assert float(printed["jitter_ps"]) == pytest.approx(np.sqrt(sum(levels[31]) * band) * 1e12, rel=1e-5, abs=0)
    assert float(printed["jitter_vco_ps"]) == pytest.approx(np.sqrt(4e-33 * band) * 1e12, rel=1e-5, abs=0)
    assert float(printed["jitter_pump_ps"]) == pytest.approx(np.sqrt(1e-33 * band) * 1e12, rel=1e-5, abs=0)
    note, spectra = noise.read_spectra(tmp_path / model.SPECTRA)
    assert sorted(spectra) == [31, 32] and "estimate" in note and "tt" in note
    assert "extracted prescaler" in note


def test_the_bench_gives_no_jitter_without_every_source(tmp_path, capsys):
    from types import SimpleNamespace
    from benches import model

    results = bench_estimates({31: (4e-33, 1e-33, 2e-34, 3e-34, 1e-34), 32: (1e-33, 3e-33, 2e-34, 3e-34, 1e-34)})
    del results[32].timing["divider"]
    with pytest.raises(noise.NoiseError):
        model.report_jitter(SimpleNamespace(corner="tt", directory=tmp_path, netlist=tmp_path / "absent.spice"), results)
    assert "jitter_ps" not in capsys.readouterr().out
    assert not (tmp_path / model.SPECTRA).exists()


# the latch of noise_stages.sp as an extraction writes it: resistors renumbered, names and models
# in another case, one resistor's ends swapped, and wiring capacitors
EXTRACTED = """.subckt latch vcc vss iref in_p in_n out_p out_n
X0 iref iref eref vss npn13g2 nx=1
X1 eref vss vss rppd l=7.5u w=1u b=0
X2 master_p vcc vss rppd l=3.6u w=1u b=0
X3 vcc master_n vss rppd l=3.6u w=1u b=0
Xqtp out_n master_p track vss npn13g2 nx=1
Xqtail track iref etail vss npn13g2 nx=3
X4 etail vss vss rppd l=7.5u w=3u b=0
Cw0 master_p vss 2.1e-15
.ends latch
"""


def test_an_extracted_block_is_matched_to_the_schematic_by_nodes(tmp_path):
    schematic = tmp_path / "latch.sp"
    schematic.write_text(STAGES)
    ports, found = noise.named_devices(EXTRACTED, "latch", ("xrmp", "xqtp", "xrtail"), schematic)
    assert found["xrmp"] == ("rppd", ["master_p", "vcc", "vss"], ["l=3.6u", "w=1u", "b=0"])
    assert found["xqtp"] == ("npn13G2", ["out_n", "master_p", "track", "vss"], ["nx=1"])
    assert found["xrtail"][1] == ["etail", "vss", "vss"]
    assert ports == ["vcc", "vss", "iref", "in_p", "in_n", "out_p", "out_n"]


def test_a_device_that_neither_netlist_holds_is_refused(tmp_path):
    schematic = tmp_path / "latch.sp"
    schematic.write_text(STAGES)
    with pytest.raises(noise.NoiseError):
        noise.named_devices(EXTRACTED, "latch", ("xrsp",), schematic)
    with pytest.raises(noise.NoiseError):
        noise.named_devices(EXTRACTED, "latch", ("xrmp",), tmp_path / "absent.sp")


def test_phase_gap_goes_round_the_cycle():
    assert noise.phase_gap(2 * np.pi * np.arange(20) / 20) == pytest.approx(2 * np.pi / 20)
    assert noise.phase_gap([0.1, 6.2, 3.0]) == pytest.approx(3.2)
    assert noise.phase_gap(2 * np.pi * np.linspace(0, 0.64, 20)) == pytest.approx(2 * np.pi * 0.36)


def test_phase_gap_needs_phases():
    with pytest.raises(noise.NoiseError):
        noise.phase_gap([])
