from pathlib import Path

import numpy as np
import pytest

from aalis.band_search import (Bands, BandError, acquire, band_margin, reach, retry_band, search,
                               target)

CASES = Path(__file__).resolve().parent / "cases"
EVEN = CASES / "bands_even16.csv"
SUPPLIES = (1.14, 1.2, 1.26)
# a table from an oscillator run spans that run's window only, so it is swept at its own supply
CASE_SUPPLIES = {"bands_tt.csv": (1.2,), "bands_ss.csv": (1.14,), "bands_ff.csv": (1.26,)}
COUNT_ERRORS = (-1, 0, 1)

# interior misses of the swept target, by case, vdd and count error
SWEEP_MISSES = {}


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
    assert even.frequency.shape == (16, 14)
    assert even.at(0, 0.6) == pytest.approx(4.29e9)
    assert even.at(15, 0.6) == pytest.approx(3.615e9)
    assert even.at(3, 0.25) == pytest.approx(4.1025e9)
    assert EVEN.read_text().splitlines()[0].startswith("# hand-made case, not an oscillator run")


@pytest.mark.parametrize("name", ["bands_tt.csv", "bands_ss.csv", "bands_ff.csv"])
def test_read_table_at_the_window_ends_and_middle(name):
    bands = Bands.read(CASES / name)
    assert bands.frequency.shape == (16, 3)
    assert bands.vtune[0] == pytest.approx(0.25)
    assert np.all(np.diff(bands.frequency, axis=0) < 0)


def test_eight_band_table_raises(tmp_path):
    lines = EVEN.read_text().splitlines()
    header = ",".join(lines[1].split(",")[:9])
    rows = [",".join(line.split(",")[:9]) for line in lines[2:]]
    path = tmp_path / "bands_eight.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    with pytest.raises(BandError):
        Bands.read(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(BandError):
        Bands.read(tmp_path / "bands_none.csv")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1] + [lines[1].replace("band_15_ghz", "band_16_ghz")] + lines[2:],
    lambda lines: lines[:5] + [lines[5].replace("4.2450", "nan")] + lines[6:],
    lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("4.2450", "x")] + lines[6:],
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
        even.at(16, 0.6)


# the search, counted by hand at 1.2 V where vdd / 2 is a table row

def test_search_counts_by_hand(even):
    # N = 32: band 6 parks 20 MHz above 4 GHz (257.28 counts) and band 7 25 MHz below (254.4)
    result = search(even, 1.2, target(32))
    assert result.steps == ((8, 251), (4, 263), (6, 257), (7, 254), (7, 254))
    assert (result.code, result.count, result.cal_fail) == (6, 257, False)

    # N = 31: band 9 parks 10 MHz above 3.875 GHz (256.66 counts), and 256 is not above the window
    result = search(even, 1.2, target(31))
    assert result.steps == ((8, 259), (12, 247), (10, 253), (9, 256), (9, 256))
    assert (result.code, result.count, result.cal_fail) == (9, 256, False)


def test_count_error_moves_the_choice(even):
    assert search(even, 1.2, target(32), 1)[:2] == (7, 255)
    assert search(even, 1.2, target(32), -1)[:2] == (6, 256)


def test_count_errors_in_order(even):
    result = search(even, 1.2, target(32), [1, -1, 0, 1, -1])
    assert result.steps == ((8, 252), (4, 262), (6, 257), (7, 255), (7, 253))


def test_count_of_256_is_not_too_fast(even):
    bands = placed(even, 8, 1.2, target(32), -0.5 * target(32) / 256)
    result = search(bands, 1.2, target(32))
    assert result.steps[0] == (8, 256)
    assert [code for code, _ in result.steps] == [8, 4, 6, 7, 8]
    assert (result.code, result.count) == (8, 256)


def test_binary_search_ending_on_code_0_counts_it(even):
    bands = placed(even, 0, 1.2, target(32), -10e6)
    result = search(bands, 1.2, target(32))
    assert [code for code, _ in result.steps] == [8, 4, 2, 1, 0]
    assert result.code == 0


def test_binary_search_ending_on_code_15_skips_the_fifth_count(even):
    bands = placed(even, 15, 1.2, target(32), -20e6)
    result = search(bands, 1.2, target(32))
    assert [code for code, _ in result.steps] == [8, 12, 14, 15]
    assert result.code == 15


def test_target_outside_every_band_ends_in_cal_fail(even):
    result = search(even, 1.2, 3.3e9)
    assert (result.code, result.cal_fail, len(result.steps)) == (15, False, 4)
    assert acquire(even, result.code, 3.3e9, window(1.2)) == (15, 0, True)


def gapped(even):
    """The even table with the eight slower bands 150 MHz lower, so that a target between them has no band."""
    frequency = even.frequency.copy()
    frequency[8:] -= 150e6
    return Bands(even.vtune, frequency)


def test_target_in_a_gap_sets_cal_fail_after_a_repeat(even):
    bands = gapped(even)
    goal = (bands.at(7, 0.6) + bands.at(8, 0.6)) / 2
    result = search(bands, 1.2, goal)
    assert result.cal_fail
    assert result.code in (7, 8)
    assert len(result.steps) == 10
    assert result.steps[:5] == result.steps[5:]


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
    slowest, fastest = bands.at(15, vdd / 2), bands.at(0, vdd / 2)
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
                         [*edge_cases(0, (10e6, 25e6, 40e6)), *edge_cases(15, (-10e6, -25e6, -40e6))])
def test_only_one_edge_band_reaches(even, code, divide, count_error, offset):
    vdd = 1.14
    goal = target(divide)
    bands = placed(even, code, vdd, goal, offset)
    assert [c for c in range(16) if reach(bands, c, goal, window(vdd)) >= 0] == [code]

    result = search(bands, vdd, goal, count_error)
    assert result.code == code
    assert not result.cal_fail


# band margin

def test_band_margin_by_hand(even):
    # each band reaches 52.5 MHz either way at 1.2 V, and band 6 parks 20 MHz above 4 GHz
    assert band_margin(even, 1.2, window(1.2), divides=(32,), count_errors=(0,)) == pytest.approx(32.5)
    assert band_margin(even, 1.2, window(1.2), divides=(31,), count_errors=(0,)) == pytest.approx(42.5)
    assert band_margin(even, 1.2, window(1.2), count_errors=(0,)) == pytest.approx(32.5)
    # a count one high keeps band 7, 25 MHz below 4 GHz
    assert band_margin(even, 1.2, window(1.2), divides=(32,), count_errors=(1,)) == pytest.approx(27.5)


@pytest.mark.parametrize("worst,other", [(31, 32), (32, 31)])
def test_band_margin_takes_the_worse_divide(even, worst, other):
    vdd = 1.14
    # the worse target sits 20 MHz above band 8's park, so band 7, 25 MHz above it, reads nearer
    bands = placed(even, 8, vdd, target(worst), 20e6)
    assert reach(bands, search(bands, vdd, target(worst)).code, target(worst), window(vdd)) == pytest.approx(23e6)
    assert reach(bands, search(bands, vdd, target(other)).code, target(other), window(vdd)) > 30e6
    for divides in ((31, 32), (32, 31)):
        assert band_margin(bands, vdd, window(vdd), divides, (0,)) == pytest.approx(23.0)


def test_band_margin_takes_the_worse_count_error(even):
    vdd = 1.14
    low = band_margin(even, vdd, window(vdd), count_errors=(-1,))
    high = band_margin(even, vdd, window(vdd), count_errors=(1,))
    assert low != high
    for errors in ((-1, 1), (1, -1)):
        assert band_margin(even, vdd, window(vdd), count_errors=errors) == pytest.approx(min(low, high))


def test_band_margin_of_cal_fail_is_the_park_distance(even):
    bands = gapped(even)
    goal = (bands.at(7, 0.6) + bands.at(8, 0.6)) / 2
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
    (14, False, True, 13),
    (14, True, False, 15),
])
def test_retry_follows_the_monitor_in_both_halves(code, tune_low, tune_high, expected):
    assert retry_band(code, tune_low, tune_high, 0) == (expected, 1, False)


def test_third_exit_sets_cal_fail():
    assert retry_band(3, True, False, 1) == (4, 2, False)
    assert retry_band(4, True, False, 2) == (4, 2, True)


def test_retry_past_the_bank_sets_cal_fail():
    assert retry_band(0, False, True, 0).cal_fail
    assert retry_band(15, True, False, 0).cal_fail


@pytest.mark.parametrize("tune_low,tune_high", [(True, True), (False, False)])
def test_retry_without_one_monitor_flag_raises(tune_low, tune_high):
    with pytest.raises(BandError):
        retry_band(3, tune_low, tune_high, 0)


def test_retry_bad_state_raises():
    with pytest.raises(BandError):
        retry_band(16, True, False, 0)
    with pytest.raises(BandError):
        retry_band(3, True, False, 3)


@pytest.mark.parametrize("start,expected", [(1, 0), (14, 15)])
def test_acquire_moves_away_from_the_middle_when_needed(even, start, expected):
    vdd = 1.14
    goal = even.at(expected, vdd / 2) + (30e6 if expected == 0 else -30e6)
    assert acquire(even, start, goal, window(vdd)) == (expected, 1, False)


def test_acquire_gives_up_after_two_retries(even):
    vdd = 1.14
    # each band reaches 48 MHz either way at 1.14 V, so band 3, 45 MHz faster, still reaches band 4's park
    goal = even.at(4, vdd / 2)
    assert acquire(even, 0, goal, window(vdd)) == (2, 2, True)
    assert acquire(even, 1, goal, window(vdd)) == (3, 2, False)
