from pathlib import Path

import numpy as np
import pytest

from aalis.band_search import (Bands, BandError, acquire, band_margin, reach, retry_band, search,
                               target)

CASES = Path(__file__).resolve().parent / "cases"
EVEN = CASES / "bands_even.csv"
SUPPLIES = (1.14, 1.2, 1.26)
# a table from an oscillator run spans that run's window only, so it is swept at its own supply
CASE_SUPPLIES = {"bands_tt.csv": (1.2,), "bands_ss.csv": (1.14,), "bands_ff.csv": (1.26,)}
COUNT_ERRORS = (-1, 0, 1)

# interior misses of the swept target, by case, vdd and count error
SWEEP_MISSES = {
    ("bands_even.csv", 1.14, -1): "with a count one low at 1.14 V, the floored count makes the faster band "
                                  "look nearer in windows about 1.5 MHz wide at each band boundary, and it "
                                  "falls up to 2.5 MHz short of the target",
}


def window(vdd):
    return (0.25, vdd - 0.25)


def placed(bands, code, vdd, goal, offset):
    """The table shifted so that the goal lies offset Hz from the park frequency of code."""
    shift = goal - offset - bands.at(code, vdd / 2)
    return Bands(bands.vtune, bands.frequency + shift)


@pytest.fixture
def even():
    return Bands.read(EVEN)


# reading the table

def test_read_hand_made_case(even):
    assert even.frequency.shape == (8, 14)
    assert even.at(0, 0.6) == pytest.approx(4.2025e9)
    assert even.at(7, 0.6) == pytest.approx(3.6775e9)
    assert even.at(3, 0.25) == pytest.approx(3.9145e9)
    assert EVEN.read_text().splitlines()[0].startswith("# hand-made case, not an oscillator run")


def test_missing_table_raises(tmp_path):
    with pytest.raises(BandError):
        Bands.read(tmp_path / "bands_none.csv")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1] + [lines[1].replace("band_7_ghz", "band_8_ghz")] + lines[2:],
    lambda lines: lines[:5] + [lines[5].replace("4.1485", "nan")] + lines[6:],
    lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("4.1485", "x")] + lines[6:],
    lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:],
    lambda lines: lines[:2],
])
def test_garbled_table_raises(tmp_path, edit):
    path = tmp_path / "bands_garbled.csv"
    path.write_text("\n".join(edit(EVEN.read_text().splitlines())) + "\n")
    with pytest.raises(BandError):
        Bands.read(path)


def test_voltage_outside_table_raises(even):
    with pytest.raises(BandError):
        even.at(0, 1.4)
    with pytest.raises(BandError):
        even.at(8, 0.6)


# the search, counted by hand at 1.2 V where vdd / 2 is a table row

def test_search_counts_by_hand(even):
    result = search(even, 1.2, target(32))
    assert result.steps == ((4, 249), (2, 259), (3, 254), (3, 254))
    assert (result.code, result.count, result.cal_fail) == (3, 254, False)

    result = search(even, 1.2, target(31))
    assert result.steps == ((4, 257), (6, 247), (5, 252), (5, 252))
    assert (result.code, result.count, result.cal_fail) == (4, 257, False)


def test_count_error_moves_the_choice(even):
    assert search(even, 1.2, target(32), 1)[:2] == (3, 255)
    assert search(even, 1.2, target(32), -1)[:2] == (2, 258)


def test_count_errors_in_order(even):
    result = search(even, 1.2, target(32), [1, -1, 0, 1])
    assert result.steps == ((4, 250), (2, 258), (3, 254), (3, 255))


def test_count_of_256_is_not_too_fast(even):
    bands = placed(even, 4, 1.2, target(32), -0.5 * target(32) / 256)
    result = search(bands, 1.2, target(32))
    assert result.steps[0] == (4, 256)
    assert [code for code, _ in result.steps] == [4, 2, 3, 4]
    assert (result.code, result.count) == (4, 256)


def test_binary_search_ending_on_code_0_counts_it(even):
    bands = placed(even, 0, 1.2, target(32), -10e6)
    result = search(bands, 1.2, target(32))
    assert [code for code, _ in result.steps] == [4, 2, 1, 0]
    assert result.code == 0


def test_binary_search_ending_on_code_7_skips_the_fourth_count(even):
    bands = placed(even, 7, 1.2, target(32), -20e6)
    result = search(bands, 1.2, target(32))
    assert [code for code, _ in result.steps] == [4, 6, 7]
    assert result.code == 7


def test_target_outside_every_band_ends_in_cal_fail(even):
    result = search(even, 1.2, 3.3e9)
    assert (result.code, result.cal_fail, len(result.steps)) == (7, False, 3)
    assert acquire(even, result.code, 3.3e9, window(1.2)) == (7, 0, True)


def gapped(even):
    """The even table with the four slower bands 150 MHz lower, so that a target between them has no band."""
    frequency = even.frequency.copy()
    frequency[4:] -= 150e6
    return Bands(even.vtune, frequency)


def test_target_in_a_gap_sets_cal_fail_after_a_repeat(even):
    bands = gapped(even)
    goal = (bands.at(3, 0.6) + bands.at(4, 0.6)) / 2
    result = search(bands, 1.2, goal)
    assert result.cal_fail
    assert result.code in (3, 4)
    assert len(result.steps) == 8


@pytest.mark.parametrize("count_error", [2, -2, [], [0, 5]])
def test_bad_count_error_raises(even, count_error):
    with pytest.raises(BandError):
        search(even, 1.2, target(32), count_error)


def test_too_few_count_errors_raise(even):
    with pytest.raises(BandError):
        search(even, 1.2, target(32), [0, 0])


def test_bad_target_raises(even):
    with pytest.raises(BandError):
        search(even, 1.2, 0.0)


# swept target between the slowest and the fastest park frequency

def sweep_cases():
    for path in sorted(CASES.glob("bands_*.csv")):
        for vdd in CASE_SUPPLIES.get(path.name, SUPPLIES):
            for count_error in COUNT_ERRORS:
                reason = SWEEP_MISSES.get((path.name, vdd, count_error))
                marks = [pytest.mark.xfail(reason=reason, strict=True)] if reason else []
                yield pytest.param(path, vdd, count_error, marks=marks,
                                   id=f"{path.stem}-{vdd}V-error{count_error:+d}")


@pytest.mark.parametrize("path,vdd,count_error", list(sweep_cases()))
def test_swept_target_keeps_a_band_that_reaches(path, vdd, count_error):
    bands = Bands.read(path)
    slowest, fastest = bands.at(7, vdd / 2), bands.at(0, vdd / 2)
    misses = []
    for goal in np.arange(slowest, fastest, 0.5e6):
        result = search(bands, vdd, goal, count_error)
        if result.cal_fail or reach(bands, result.code, goal, window(vdd)) < 0:
            misses.append(float(round(goal / 1e6, 1)))
    assert misses == []


# only the fastest or only the slowest band reaches the target

def edge_cases(code, offsets):
    for divide in (31, 32):
        for count_error in (-1, 1):
            for offset in offsets:
                yield pytest.param(code, divide, count_error, offset,
                                   id=f"code{code}-N{divide}-error{count_error:+d}-{offset / 1e6:+.0f}MHz")


@pytest.mark.parametrize("code,divide,count_error,offset",
                         [*edge_cases(0, (-10e6, 20e6, 50e6)), *edge_cases(7, (10e6, -20e6, -50e6))])
def test_only_one_edge_band_reaches(even, code, divide, count_error, offset):
    vdd = 1.14
    goal = target(divide)
    bands = placed(even, code, vdd, goal, offset)
    assert [c for c in range(8) if reach(bands, c, goal, window(vdd)) >= 0] == [code]

    result = search(bands, vdd, goal, count_error)
    assert result.code == code
    assert not result.cal_fail


# band margin

def test_band_margin_by_hand(even):
    assert band_margin(even, 1.2, window(1.2), count_errors=(0,)) == pytest.approx(35.5)
    assert band_margin(even, 1.2, window(1.2), divides=(32,), count_errors=(0,)) == pytest.approx(40.5)
    assert band_margin(even, 1.2, window(1.2), divides=(32,), count_errors=(-1,)) == pytest.approx(10.5)


@pytest.mark.parametrize("worst,other", [(31, 32), (32, 31)])
def test_band_margin_takes_the_worse_divide(even, worst, other):
    vdd = 1.14
    # the worse target sits 40 MHz below a park frequency, and the other then lies 10 or 15 MHz above one
    bands = placed(even, 3, vdd, target(worst), -40e6)
    assert reach(bands, search(bands, vdd, target(worst)).code, target(worst), window(vdd)) == pytest.approx(17.6e6)
    assert reach(bands, search(bands, vdd, target(other)).code, target(other), window(vdd)) > 30e6
    for divides in ((31, 32), (32, 31)):
        assert band_margin(bands, vdd, window(vdd), divides, (0,)) == pytest.approx(17.6)


def test_band_margin_takes_the_worse_count_error(even):
    vdd = 1.14
    low = band_margin(even, vdd, window(vdd), count_errors=(-1,))
    high = band_margin(even, vdd, window(vdd), count_errors=(1,))
    assert low != high
    for errors in ((-1, 1), (1, -1)):
        assert band_margin(even, vdd, window(vdd), count_errors=errors) == pytest.approx(min(low, high))


def test_band_margin_of_cal_fail_is_the_park_distance(even):
    bands = gapped(even)
    goal = (bands.at(3, 0.6) + bands.at(4, 0.6)) / 2
    result = search(bands, 1.2, goal)
    park = bands.at(result.code, 0.6)
    assert band_margin(bands, 1.2, window(1.2), divides=(32,), count_errors=(0,), fref=goal / 32) == \
        pytest.approx(-abs(goal - park) / 1e6)


def test_band_margin_out_of_every_band_is_the_reach(even):
    bands = Bands(even.vtune, even.frequency - 400e6)
    assert band_margin(bands, 1.2, window(1.2), divides=(32,), count_errors=(0,)) == \
        pytest.approx((bands.at(0, 0.95) - 4e9) / 1e6)


def test_band_margin_bad_window_raises(even):
    with pytest.raises(BandError):
        band_margin(even, 1.2, (0.7, 0.95))
    with pytest.raises(BandError):
        band_margin(even, 1.2, window(1.2), divides=())


# acquisition retry

@pytest.mark.parametrize("code,tune_low,tune_high,expected", [
    (1, False, True, 0),
    (1, True, False, 2),
    (6, False, True, 5),
    (6, True, False, 7),
])
def test_retry_follows_the_monitor_in_both_halves(code, tune_low, tune_high, expected):
    assert retry_band(code, tune_low, tune_high, 0) == (expected, 1, False)


def test_third_exit_sets_cal_fail():
    assert retry_band(3, True, False, 1) == (4, 2, False)
    assert retry_band(4, True, False, 2) == (4, 2, True)


def test_retry_past_the_bank_sets_cal_fail():
    assert retry_band(0, False, True, 0).cal_fail
    assert retry_band(7, True, False, 0).cal_fail


@pytest.mark.parametrize("tune_low,tune_high", [(True, True), (False, False)])
def test_retry_without_one_monitor_flag_raises(tune_low, tune_high):
    with pytest.raises(BandError):
        retry_band(3, tune_low, tune_high, 0)


def test_retry_bad_state_raises():
    with pytest.raises(BandError):
        retry_band(8, True, False, 0)
    with pytest.raises(BandError):
        retry_band(3, True, False, 3)


@pytest.mark.parametrize("start,expected", [(1, 0), (6, 7)])
def test_acquire_moves_away_from_the_middle_when_needed(even, start, expected):
    vdd = 1.14
    goal = even.at(expected, vdd / 2) + (30e6 if expected == 0 else -30e6)
    assert acquire(even, start, goal, window(vdd)) == (expected, 1, False)


def test_acquire_gives_up_after_two_retries(even):
    vdd = 1.14
    goal = even.at(4, vdd / 2)
    assert acquire(even, 1, goal, window(vdd)) == (3, 2, True)
    assert acquire(even, 2, goal, window(vdd)) == (4, 2, False)
