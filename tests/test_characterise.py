import numpy as np
import pytest

from aalis import characterise, oscillator
from aalis.loop_model import Filter
from aalis.measure import MeasurementError

VTUNE = np.array([0.25, 0.6, 0.95])
GRID = characterise.pump_grid(VTUNE)
C1, R, C2, R3 = 45e-12, 11e3, 0.5e-12, 2e3

# the two known answers: 180 MHz/V with 0.9 pF and 342 MHz/V with 1.2 pF, both at 200 uA and N = 32
STEEP = (180e6, 342e6)
MILD = (200e6, 250e6)


def table(gains, codes=(0, 1)):
    """Bands rising from 3.9 GHz with the given slopes in each segment, one row a band."""
    frequency = [3.9e9 + np.concatenate([[0.0], np.cumsum(np.asarray(slopes) * np.diff(VTUNE))]) for slopes in gains]
    frequency = np.array(frequency) + 50e6 * np.arange(len(gains))[::-1, None]
    shape = frequency.shape
    return oscillator.Tuning(codes=codes, vtune=VTUNE, frequency=frequency, amplitude=np.full(shape, 0.5),
                             power=np.full(shape, 15e-3), div_swing=np.full(shape, 0.3),
                             clk_swing=np.full(shape, 0.3), lv_voltage=np.full(shape, 1.0), vce=np.full(shape, 1.2))


def parameters(gains, currents=None, codes=None):
    # the mean over the window is 180 uA, while each segment's middle sits at 200 uA
    currents = np.array([100e-6, 200e-6, 300e-6, 200e-6, 100e-6]) if currents is None else currents
    icp = {code: (currents * scale, currents * scale) for code, scale in (codes or {1: 1.0}).items()}
    impedance = {0.425: Filter(C1, R, C2, R3, 0.9e-12), 0.775: Filter(C1, R, C2, R3, 1.2e-12),
                 0.6: Filter(C1, R, C2, R3, 1.0e-12)}
    return characterise.LoopParameters(1.2, table(gains), np.array([1.2e-12, 0.6e-12]), GRID, icp, impedance)


def test_pump_grid_holds_the_middles():
    assert GRID == pytest.approx([0.25, 0.425, 0.6, 0.775, 0.95])


@pytest.mark.parametrize("gains", [(STEEP, MILD), (MILD, STEEP)], ids=["first band", "second band"])
def test_loop_figures_find_the_extremes_in_either_band(gains):
    figures = characterise.loop_figures(parameters(gains), divides=(32,))
    assert figures.bandwidth_min == pytest.approx(1.9022e6, rel=2e-4)
    assert figures.bandwidth_max == pytest.approx(3.3462e6, rel=2e-4)
    assert figures.phase_margin == pytest.approx(61.223, abs=0.01)
    assert figures.closed_loop_min == pytest.approx(2.7031e6, rel=2e-4)
    assert figures.closed_loop_max == pytest.approx(5.4008e6, rel=2e-4)
    assert figures.worst.band == gains.index(STEEP)
    assert figures.worst.vtune == pytest.approx(0.775)


@pytest.mark.parametrize("divides", [(31, 32), (32, 31)])
def test_loop_figures_take_the_worst_n_in_either_order(divides):
    figures = characterise.loop_figures(parameters((STEEP, MILD)), divides=divides)
    assert figures.bandwidth_max > 3.3462e6 * 1.02
    assert figures.bandwidth_min == pytest.approx(1.9022e6, rel=2e-4)
    assert figures.worst.divide == 31


def test_loops_take_the_pump_current_at_each_segment():
    loops = list(parameters((STEEP, MILD)).loops(divides=(32,)))
    assert [band for band, *_ in loops] == [0, 0, 1, 1]
    assert [vtune for _, vtune, *_ in loops] == pytest.approx([0.425, 0.775] * 2)
    assert [loop.icp for *_, loop in loops] == pytest.approx([200e-6] * 4)
    assert [loop.kvco for *_, loop in loops] == pytest.approx([180e6, 342e6, 200e6, 250e6])


def test_loop_for_between_segments():
    loop = parameters((STEEP, MILD)).loop_for(0, 0.6, 32)
    assert loop.kvco == pytest.approx((180e6 + 342e6) / 2)
    assert loop.icp == pytest.approx(300e-6)
    assert loop.filter.c3 == pytest.approx(1.0e-12, rel=1e-6, abs=0)
    assert parameters((STEEP, MILD)).loop_for(1, 0.25, 31).kvco == pytest.approx(200e6)


def test_pump_codes_come_from_the_table():
    measured = parameters((STEEP, MILD), codes={0: 0.7, 1: 0.75, 3: 0.85})
    assert measured.codes() == [0, 1, 3]
    assert measured.pump_current(3, 0.425) == pytest.approx(170e-6)
    with pytest.raises(MeasurementError):
        measured.pump_current(2, 0.425)


def test_pump_current_is_the_mean_of_up_and_dn():
    measured = parameters((STEEP, MILD))
    measured.icp[1] = (np.full(5, 190e-6), np.full(5, 210e-6))
    assert measured.pump_current(1, 0.5) == pytest.approx(200e-6)


@pytest.mark.parametrize("vtune", [0.2, 1.0])
def test_outside_the_tables_fails(vtune):
    measured = parameters((STEEP, MILD))
    with pytest.raises(MeasurementError):
        measured.pump_current(1, vtune)
    with pytest.raises(MeasurementError):
        measured.kvco(0, vtune)


def test_a_falling_segment_fails():
    with pytest.raises(MeasurementError):
        list(parameters(((180e6, -20e6), MILD)).loops())


@pytest.mark.parametrize("currents", [
    np.array([100e-6, 200e-6, np.nan, 200e-6, 100e-6]),
    np.array([100e-6, 200e-6, 300e-6, 200e-6]),
    np.array([100e-6, 200e-6, -300e-6, 200e-6, 100e-6]),
])
def test_garbled_pump_table_fails(currents):
    with pytest.raises(MeasurementError):
        parameters((STEEP, MILD), currents=currents)


def test_empty_tables_fail():
    good = parameters((STEEP, MILD))
    with pytest.raises(MeasurementError):
        characterise.LoopParameters(1.2, good.tuning, good.c3, GRID, {}, good.impedance)
    with pytest.raises(MeasurementError):
        characterise.LoopParameters(1.2, good.tuning, good.c3, GRID, good.icp, {})


# bias start-up time

START = 0.4e-6


def start_up(taus=(0.1e-6, 0.2e-6), ok_at=0.5e-6, stop=3.4e-6, points=20001):
    t = np.linspace(0, stop, points)
    enable = np.where(t < START, 0.0, 1.2)
    after = np.clip(t - START, 0, None)
    currents = [100e-6 * (1 - np.exp(-after / tau)) for tau in taus]
    bias_ok = np.where(t < START + ok_at, 0.0, 1.2)
    return t, enable, bias_ok, currents


def test_startup_of_settling_currents():
    t, enable, bias_ok, currents = start_up(ok_at=0.1e-6)
    # 5% of the final value is left after ln(20) time constants
    expected = 0.2e-6 * np.log(20)
    assert characterise.startup_time(t, enable, bias_ok, currents, 1.2) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("taus", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_startup_takes_the_slowest_current_in_either_order(taus):
    t, enable, bias_ok, currents = start_up(taus=taus, ok_at=0.1e-6)
    assert characterise.startup_time(t, enable, bias_ok, currents, 1.2) == pytest.approx(0.3e-6 * np.log(20), abs=2e-9)


@pytest.mark.parametrize("ok_at,expected", [(1.2e-6, 1.2e-6), (0.3e-6, 0.2e-6 * np.log(20))],
                         ids=["bias_ok later", "currents later"])
def test_startup_takes_the_later_of_bias_ok_and_the_currents(ok_at, expected):
    t, enable, bias_ok, currents = start_up(ok_at=ok_at)
    assert characterise.startup_time(t, enable, bias_ok, currents, 1.2) == pytest.approx(expected, abs=2e-9)


def test_startup_counts_from_the_enable_edge():
    t, enable, bias_ok, currents = start_up(ok_at=0.1e-6)
    late = np.where(t < START + 1.0e-6, 0.0, 1.2)
    # currents that settled before a late enable edge count from the edge
    assert characterise.startup_time(t, late, bias_ok, currents, 1.2) == pytest.approx(0.0, abs=2e-9)


def test_startup_fails_without_enable_bias_ok_or_current():
    t, enable, bias_ok, currents = start_up()
    with pytest.raises(MeasurementError):
        characterise.startup_time(t, np.zeros_like(t), bias_ok, currents, 1.2)
    with pytest.raises(MeasurementError):
        characterise.startup_time(t, enable, np.zeros_like(t), currents, 1.2)
    with pytest.raises(MeasurementError):
        characterise.startup_time(t, enable, bias_ok, [currents[0], np.zeros_like(t)], 1.2)
    with pytest.raises(MeasurementError):
        characterise.startup_time(t, enable, bias_ok, [], 1.2)


def test_startup_fails_on_a_run_too_short_to_settle():
    t, enable, bias_ok, currents = start_up(taus=(0.1e-6, 1.5e-6))
    with pytest.raises(MeasurementError):
        characterise.startup_time(t, enable, bias_ok, currents, 1.2)


def test_startup_fails_on_garbled_waveforms():
    t, enable, bias_ok, currents = start_up()
    broken = currents[0].copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        characterise.startup_time(t, enable, bias_ok, [broken, currents[1]], 1.2)
    with pytest.raises(MeasurementError):
        characterise.startup_time(t[:-1], enable, bias_ok, currents, 1.2)
    with pytest.raises(MeasurementError):
        characterise.startup_time(t[::-1], enable, bias_ok, currents, 1.2)


def test_startup_deck_ramps_supplies_and_enables_later():
    deck = characterise.bias_startup_deck("bias.dat")
    assert "vvcc vcc 0 pwl(0 0 1e-07 {vcc})" in deck
    assert "vvdd vdd 0 pwl(0 0 1e-07 {vdd})" in deck
    assert f"pwl(0 0 {characterise.ENABLE_AT:g} 0" in deck
    assert characterise.ENABLE_AT > 2 * characterise.SUPPLY_RAMP
    assert deck.count("npn13G2") == 5


def test_total_capacitance_of_the_filter():
    measured = parameters((STEEP, MILD))
    assert measured.total_capacitance() == pytest.approx(C1 + C2 + 1.0e-12, rel=1e-6, abs=0)


def test_startup_retries_with_gear():
    assert characterise.BIAS_ATTEMPTS == ((characterise.BIAS_STEP, "trap"), (characterise.BIAS_STEP, "gear"))
    assert characterise.BIAS_STEP <= 0.5e-9
    assert f"tran {characterise.BIAS_STEP:g} " in characterise.bias_startup_deck("bias.dat")
    assert ".options method=gear" in characterise.bias_startup_deck("bias.dat", *characterise.BIAS_ATTEMPTS[1])
