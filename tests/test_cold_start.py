from pathlib import Path

import numpy as np
import pytest

from aalis import band_search, cold_start, loop_model
from aalis.band_search import Bands

CASES = Path(__file__).resolve().parent / "cases"
FILTER = loop_model.Filter(c1=45e-12, r=11e3, c2=0.5e-12, r3=2e3, c3=0.9e-12)
ICP = 150e-6
VDD = 1.2
TARGET = 32 * 125e6


def loops(bands, divide=32, icp=ICP):
    def loop(code, vtune):
        slopes = np.diff(bands.frequency[code]) / np.diff(bands.vtune)
        index = int(np.clip(np.searchsorted(bands.vtune, vtune) - 1, 0, slopes.size - 1))
        return loop_model.Loop(icp, float(slopes[index]), divide, FILTER)
    return loop


@pytest.fixture
def tt():
    return Bands.read(CASES / "bands_tt.csv")


def shifted(bands, offset):
    return Bands(bands.vtune, bands.frequency + offset)


def placed(bands, code, goal, offset=0.0, vdd=VDD):
    return shifted(bands, goal + offset - bands.at(code, vdd / 2))


def flattened(bands, code, slope=10e6, vdd=VDD):
    frequency = bands.frequency.copy()
    frequency[code] = bands.at(code, vdd / 2) + slope * (bands.vtune - vdd / 2)
    return Bands(bands.vtune, frequency)


# cycle counts

def test_search_and_declaration_cycles():
    # band 6 parks on the target, so the error stays zero and both criteria hold from release;
    # the first count reads band 8 as measured (90 MHz slow, 250.24 counts), with no tap drift
    bands = placed(Bands.read(CASES / "bands_even16.csv"), 6, TARGET)
    start = cold_start.cold_start(bands, loops(bands), VDD, 32, 1e-6, phase=0.0)
    assert start.search.steps == ((8, 250), (4, 261), (6, 256), (5, 258), (6, 256))
    assert start.attempts[0].code == 6
    assert start.attempts[0].release == 128 + 3 + 5 * 288 + 32 + 2
    assert start.declared_edges == 128 + 3 + 5 * 288 + 32 + 2 + 255 + 2
    assert start.settled_edges == 128 + 3 + 5 * 288 + 32 + 2 + 256
    assert start.total == pytest.approx((128 + 3 + 5 * 288 + 32 + 2 + 257) / 125e6)


def test_search_on_the_slowest_band_skips_the_fifth_count():
    # 20 MHz fast, so every count reads above 256
    bands = placed(Bands.read(CASES / "bands_even16.csv"), 15, TARGET, 20e6)
    start = cold_start.cold_start(bands, loops(bands), VDD, 32, 1e-6, phase=0.0)
    assert [code for code, _ in start.search.steps] == [8, 12, 14, 15]
    assert start.attempts[0].release == 128 + 3 + 4 * 288 + 32 + 2


def test_hand_made_table_locks_within_20_us():
    bands = Bands.read(CASES / "bands_even16.csv")
    for divide in (31, 32):
        for error in (-1, 0, 1):
            time = cold_start.lock_time(bands, loops(bands, divide), VDD, divide, 0.6e-6, error)
            assert 14e-6 < time < 20e-6


def test_bias_time_moves_lock_by_whole_cycles():
    bands = placed(Bands.read(CASES / "bands_even16.csv"), 6, TARGET)
    early = cold_start.lock_time(bands, loops(bands), VDD, 32, 1e-6, phase=0.0)
    late = cold_start.lock_time(bands, loops(bands), VDD, 32, 3e-6, phase=0.0)
    assert late - early == pytest.approx(2e-6)


def test_count_error_takes_the_search_another_way(tt):
    low = cold_start.cold_start(tt, loops(tt), VDD, 32, 0.6e-6, count_error=-1)
    high = cold_start.cold_start(tt, loops(tt), VDD, 32, 0.6e-6, count_error=1)
    assert [code for code, _ in low.search.steps] == [8, 4, 6, 5, 5]
    assert [code for code, _ in high.search.steps] == [8, 4, 6, 5, 6]
    # band 5 parks 8 MHz above 4 GHz on the tt table, so both keep it, one by the tie rule
    assert (low.attempts[0].code, high.attempts[0].code) == (5, 5)


# healthy and failing tables

def test_healthy_table_locks_within_20_us(tt):
    for divide in (31, 32):
        for error in (-1, 0, 1):
            time = cold_start.lock_time(tt, loops(tt, divide), VDD, divide, 0.6e-6, error)
            assert 10e-6 < time < 20e-6


def test_unknown_release_phase_takes_the_worse_side(tt):
    worst = cold_start.lock_time(tt, loops(tt), VDD, 32, 0.6e-6)
    for phase in (-4e-9, 0.0, 4e-9):
        assert worst >= cold_start.lock_time(tt, loops(tt), VDD, 32, 0.6e-6, phase=phase)


def test_tenth_of_the_pump_current_reads_longer(tt):
    healthy = cold_start.cold_start(tt, loops(tt), VDD, 32, 0.6e-6)
    weak = cold_start.cold_start(tt, loops(tt, icp=ICP / 10), VDD, 32, 0.6e-6)
    assert weak.total > healthy.total + 4e-6
    # the count criterion alone is met as early as before, so the phase error sets the time
    assert weak.settled_edges > weak.declared_edges


@pytest.mark.parametrize("divide", [31, 32])
@pytest.mark.parametrize("offset", [-400e6, 400e6])
def test_out_of_reach_table_raises_cal_fail(tt, divide, offset):
    bands = shifted(tt, offset)
    with pytest.raises(cold_start.CalFail):
        cold_start.lock_time(bands, loops(bands, divide), VDD, divide, 0.6e-6)


def test_cal_fail_is_a_model_error():
    assert issubclass(cold_start.CalFail, loop_model.ModelError)


def test_search_cal_fail_raises(tt):
    # a 150 MHz gap between bands 0 and 1 with the target inside it
    frequency = tt.frequency.copy()
    frequency[1:] -= 150e6
    bands = placed(Bands(tt.vtune, frequency), 1, TARGET, -60e6)
    assert band_search.search(bands, VDD, TARGET).cal_fail
    with pytest.raises(cold_start.CalFail):
        cold_start.lock_time(bands, loops(bands), VDD, 32, 0.6e-6)


# retries

def test_retry_moves_to_the_faster_band_when_vtune_rails_high(tt):
    bands = flattened(placed(tt, 2, TARGET, -10e6), 2)
    start = cold_start.cold_start(bands, loops(bands), VDD, 32, 0.6e-6)
    assert [(attempt.code, attempt.outcome) for attempt in start.attempts] == [(2, "high"), (1, "locked")]
    first, second = start.attempts
    assert second.release == first.release + first.declared + 512 + 2
    assert first.declared >= 512


def test_retry_moves_to_the_slower_band_when_vtune_rails_low(tt):
    bands = flattened(placed(tt, 13, TARGET, 10e6), 13)
    start = cold_start.cold_start(bands, loops(bands), VDD, 32, 0.6e-6)
    assert [(attempt.code, attempt.outcome) for attempt in start.attempts] == [(13, "low"), (14, "locked")]


def test_third_retry_is_cal_fail(tt):
    # every band narrow, with the target between two of them: the loop leaves the window below,
    # then above, then below again
    bands = placed(tt, 8, TARGET, 10e6)
    for code in range(16):
        bands = flattened(bands, code)
    with pytest.raises(cold_start.CalFail, match="after 2 retries"):
        cold_start.lock_time(bands, loops(bands), VDD, 32, 0.6e-6, count_error=0)


# inputs

def test_negative_bias_time_fails(tt):
    with pytest.raises(loop_model.ModelError):
        cold_start.lock_time(tt, loops(tt), VDD, 32, -1e-6)


def test_count_error_beyond_one_fails(tt):
    with pytest.raises(band_search.BandError):
        cold_start.lock_time(tt, loops(tt), VDD, 32, 0.6e-6, count_error=2)


def test_falling_band_fails(tt):
    frequency = tt.frequency.copy()
    frequency[2] = frequency[2][::-1]
    bands = Bands(tt.vtune, frequency)
    with pytest.raises(loop_model.ModelError):
        cold_start.acquisition(bands, loops(bands), VDD, 32, 2, 0.0)
