import numpy as np
import pytest

from aalis import oscillator
from aalis.band_search import Bands
from aalis.measure import MeasurementError
from aalis.oscillator import Point
from benches import vco


def straight(vtune=(0.25, 0.6, 0.95), top=4.26e9, step=38e6, gain=150e6):
    vtune = np.array(vtune)
    frequency = np.array([top - code * step + gain * (vtune - vtune[-1]) for code in range(16)])
    ones = np.ones(frequency.shape)
    return oscillator.Tuning(codes=range(16), vtune=vtune, frequency=frequency, amplitude=ones, power=ones,
                             div_swing=ones, clk_swing=ones, lv_voltage=ones, vce=ones)


def test_margin_points_take_the_outer_bands_at_the_window_edges():
    plus, minus = vco.margin_points(1.14)
    assert (plus.code, minus.code) == (0, 15)
    assert plus.vtune == pytest.approx(0.89)
    assert minus.vtune == pytest.approx(0.25)
    assert plus.margin == pytest.approx(40e-15)
    assert minus.margin == pytest.approx(-40e-15)


def test_point_names_differ_for_every_run():
    points = vco.pushing_points(1.2) + list(vco.margin_points(1.2)) + [Point(8, 0.6)]
    names = [point.name for point in points]
    assert len(set(names)) == len(names)
    assert Point(15, 0.25, -40e-15).name == "vco_band15_0250mv_minus40ff"
    assert Point(0, 0.6, vdd_step=0.05).name == "vco_band0_0600mv_vddplus50mv"


def test_pushing_points_step_each_supply_both_ways_at_a_fixed_vtune():
    points = vco.pushing_points(1.26)
    assert len(points) == 12
    assert {point.code for point in points} == {0, 8, 15}
    assert [point.vtune for point in points] == pytest.approx([0.63] * 12)
    for point in points:
        assert (point.vcc_step == 0) != (point.vdd_step == 0)
        assert abs(point.vcc_step + point.vdd_step) == pytest.approx(0.05)


def test_pushing_is_the_largest_slope_of_each_supply():
    points = vco.pushing_points(1.2)
    slope = {0: (5e6, 0.4e6), 8: (-7e6, 0.2e6), 15: (3e6, -0.9e6)}
    frequency = [4e9 + point.vcc_step * slope[point.code][0] + point.vdd_step * slope[point.code][1]
                 for point in points]
    result = vco.pushing(points, frequency)
    assert result["vcc"] == pytest.approx(7e6)
    assert result["vdd"] == pytest.approx(0.9e6)
    assert vco.pushing(points[::-1], frequency[::-1]) == pytest.approx(result)


def test_pushing_needs_both_steps_and_a_frequency_each():
    points = vco.pushing_points(1.2)
    with pytest.raises(MeasurementError):
        vco.pushing(points[:-1], [4e9] * 12)
    up = [point for point in points if point.vcc_step > 0 or point.vdd_step > 0]
    with pytest.raises(MeasurementError):
        vco.pushing(up, [4e9] * len(up))


def test_edge_of_window_reads_the_outer_bands():
    tuning = straight()
    assert vco.edge_of_window(tuning, 0, "high") == pytest.approx(4.26e9)
    assert vco.edge_of_window(tuning, 15, "low") == pytest.approx(4.26e9 - 15 * 38e6 - 0.7 * 150e6)


def test_edge_of_window_refuses_a_band_that_peaks_inside():
    tuning = straight()
    tuning.frequency[0, 1] = 4.3e9
    with pytest.raises(MeasurementError):
        vco.edge_of_window(tuning, 0, "high")


def run_folder(tmp_path, corner, shift=0.0):
    folder = tmp_path / corner
    folder.mkdir()
    tuning = straight(top=4.26e9 + shift)
    oscillator.write_table(folder / "tuning.csv", tuning, f"vco bench, corner {corner} (25 C), schematic")
    return folder, tuning


def test_tables_copied_from_runs_read_as_bands(tmp_path):
    runs = [run_folder(tmp_path, corner, shift) for corner, shift in zip(vco.TABLE_CORNERS, (0, -0.18e9, 0.2e9))]
    cases = tmp_path / "cases"
    cases.mkdir()
    written = vco.copy_tables([folder for folder, _ in runs], cases)
    assert [path.name for path in written] == ["bands_tt.csv", "bands_ss.csv", "bands_ff.csv"]
    for path, (_, tuning) in zip(written, runs):
        bands = Bands.read(path)
        assert bands.frequency == pytest.approx(tuning.frequency, rel=1e-6)
        assert path.read_text().startswith("# vco bench, corner ")
        assert "copied by python3 -m benches.vco --tables" in path.read_text().splitlines()[0]


def test_tables_refuse_a_run_of_another_corner(tmp_path):
    folders = [run_folder(tmp_path, corner)[0] for corner in ("tt", "ff", "ss")]
    with pytest.raises(MeasurementError):
        vco.copy_tables(folders, tmp_path)


def test_tables_refuse_a_run_at_five_voltages(tmp_path):
    folders = []
    for corner in vco.TABLE_CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        tuning = straight(vtune=oscillator.window(1.2))
        oscillator.write_table(folder / "tuning.csv", tuning, f"vco bench, corner {corner} (25 C)")
        folders.append(folder)
    with pytest.raises(MeasurementError):
        vco.copy_tables(folders, tmp_path)
