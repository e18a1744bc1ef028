import numpy as np
import pytest

from aalis import oscillator
from aalis.measure import MeasurementError
from aalis.spice import SimulationError


def tank(frequency, amplitude, stop=6e-9, points=4000, phase=0.4):
    t = np.linspace(0, stop, points)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + phase)


def bands(gain=150e6, step=38e6, top=4.26e9, vtune=(0.25, 0.425, 0.6, 0.775, 0.95), codes=16):
    """Straight tuning lines: band 0 the fastest, each slower band one step down."""
    vtune = np.array(vtune)
    return vtune, np.array([top - code * step + gain * (vtune - vtune[-1]) for code in range(codes)])


def tuning(frequency, vtune, **overrides):
    shape = frequency.shape
    fields = dict(amplitude=np.full(shape, 0.5), power=np.full(shape, 15e-3), div_swing=np.full(shape, 0.3),
                  clk_swing=np.full(shape, 0.3), lv_voltage=np.full(shape, 1.0), vce=np.full(shape, 1.2))
    fields.update(overrides)
    return oscillator.Tuning(codes=range(shape[0]), vtune=vtune, frequency=frequency, **fields)


def test_window_ends_and_middle():
    voltages = oscillator.window(1.14)
    assert voltages[0] == pytest.approx(0.25)
    assert voltages[-1] == pytest.approx(0.89)
    assert voltages[2] == pytest.approx(0.57)


def test_window_needs_room():
    with pytest.raises(MeasurementError):
        oscillator.window(0.5)


def test_band_bits_msb_first():
    assert oscillator.band_bits(8) == (1, 0, 0, 0)
    assert oscillator.band_bits(4) == (0, 1, 0, 0)
    assert oscillator.band_bits(1) == (0, 0, 0, 1)
    assert oscillator.band_bits(13) == (1, 1, 0, 1)


def test_band_sources_drive_every_bit():
    lines = oscillator.band_sources(9, 1.2)
    assert lines == ["vband3 band3 0 dc 1.2", "vband2 band2 0 dc 0", "vband1 band1 0 dc 0", "vband0 band0 0 dc 1.2"]


@pytest.mark.parametrize("code", [-1, 16, 2.5, "3", True])
def test_band_bits_refuses_other_codes(code):
    with pytest.raises(MeasurementError):
        oscillator.band_bits(code)


def test_oscillation_reads_frequency_and_amplitude():
    t, v = tank(3.9e9, 0.55)
    frequency, amplitude = oscillator.oscillation(t, v, 3e-9)
    assert frequency == pytest.approx(3.9e9, rel=1e-4)
    assert amplitude == pytest.approx(0.55, rel=0.01)


def test_oscillation_uses_only_the_settled_part():
    t, v = tank(4.0e9, 0.5)
    v = np.where(t < 3e-9, 3 * v, v)
    _, amplitude = oscillator.oscillation(t, v, 3e-9)
    assert amplitude == pytest.approx(0.5, rel=0.01)


def test_a_stopped_tank_fails():
    t, v = tank(4.0e9, 0.5)
    with pytest.raises(MeasurementError):
        oscillator.oscillation(t, np.where(t < 2e-9, v, 0.0), 3e-9)
    with pytest.raises(MeasurementError):
        oscillator.oscillation(t, 0.01 * v, 3e-9)


def test_garbled_waveform_fails():
    t, v = tank(4.0e9, 0.5)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        oscillator.oscillation(t, v, 3e-9)
    with pytest.raises(MeasurementError):
        oscillator.oscillation(t[:-1], v, 3e-9)


def test_overlap_of_straight_bands():
    vtune, frequency = bands(gain=150e6, step=38e6)
    # each band spans 0.7 V * 150 MHz/V = 105 MHz, 38 MHz apart
    assert oscillator.overlaps(frequency) == pytest.approx(np.full(15, 67e6))


def test_overlap_finds_the_gap_in_either_order():
    vtune, frequency = bands()
    frequency[5] -= 100e6
    gaps = oscillator.overlaps(frequency)
    assert gaps.min() == pytest.approx(105e6 - 138e6)
    assert gaps.argmin() == 4
    assert oscillator.overlaps(frequency[::-1]).min() == pytest.approx(gaps.min())


def test_gain_has_the_right_sign_and_size():
    vtune, frequency = bands(gain=180e6)
    assert oscillator.gains(vtune, frequency) == pytest.approx(np.full((16, 4), 180e6))
    assert oscillator.gains(vtune, frequency[:, ::-1]).max() == pytest.approx(-180e6)


def test_gain_needs_matching_rising_voltages():
    vtune, frequency = bands()
    with pytest.raises(MeasurementError):
        oscillator.gains(vtune[::-1], frequency)
    with pytest.raises(MeasurementError):
        oscillator.gains(vtune[:-1], frequency)


def test_steps_are_faster_less_slower():
    vtune, frequency = bands(step=65e6)
    assert oscillator.steps(frequency) == pytest.approx(np.full((15, 5), 65e6))


def test_reach_margin_of_straight_bands():
    vtune, frequency = bands(gain=180e6, step=70e6, vtune=oscillator.window(1.14))
    # 0.32 V * 180 MHz/V = 57.6 MHz of reach, less 35 MHz and one 15.625 MHz count
    assert oscillator.reach_margins(vtune, frequency, 1.14) == pytest.approx(np.full(16, 6.975e6))


def test_reach_margin_takes_the_shorter_half_and_larger_step():
    vtune, frequency = bands(gain=180e6, step=70e6, vtune=oscillator.window(1.14))
    frequency[3, -1] -= 20e6
    frequency[4:] -= 10e6
    margins = oscillator.reach_margins(vtune, frequency, 1.14)
    assert margins[3] == pytest.approx(57.6e6 - 20e6 - 40e6 - 15.625e6)
    assert margins[4] == pytest.approx(57.6e6 - 40e6 - 15.625e6)


def test_reach_margin_needs_the_park_voltage():
    vtune, frequency = bands(vtune=(0.25, 0.5, 0.95))
    with pytest.raises(MeasurementError):
        oscillator.reach_margins(vtune, frequency, 1.2)


def test_summary_figures():
    vtune, frequency = bands(gain=150e6, step=38e6, top=4.26e9)
    table = tuning(frequency, vtune)
    rails = tuning(np.array([[4.0e9, 4.3e9]]), [0.0, 1.2], lv_voltage=np.array([[1.29, 1.1]]))
    figures = oscillator.summary(table, 1.2, rails)
    assert figures["f_high_ghz"] == pytest.approx(4.26)
    assert figures["f_low_ghz"] == pytest.approx(4.26 - 0.105 - 15 * 0.038)
    assert figures["overlap_mhz"] == pytest.approx(67)
    assert figures["f_max_ghz"] == pytest.approx(4.3)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(150)
    assert figures["band_step_max_mhz"] == pytest.approx(38)
    assert figures["vco_power_mw"] == pytest.approx(15)
    assert figures["lv_max_v"] == pytest.approx(1.29)
    assert "lv_voltage_max_v" not in figures


def rails_run(frequency, lv=1.0, vce=1.2):
    return tuning(np.array([frequency]), [0.0, 1.2], lv_voltage=np.full((1, 2), lv), vce=np.full((1, 2), vce))


@pytest.mark.parametrize("table_top,rail_top", [(4.2e9, 4.35e9), (4.45e9, 4.3e9)], ids=["rails", "table"])
def test_summary_f_max_from_either_run(table_top, rail_top):
    vtune, frequency = bands(top=table_top)
    figures = oscillator.summary(tuning(frequency, vtune), 1.2, rails_run([4.0e9, rail_top]))
    assert figures["f_max_ghz"] == pytest.approx(max(table_top, rail_top) / 1e9)
    assert figures["f_high_ghz"] == pytest.approx(table_top / 1e9)


@pytest.mark.parametrize("table_lv,rail_lv", [(1.31, 1.05), (1.05, 1.31)], ids=["table", "rails"])
def test_summary_lv_max_from_either_run(table_lv, rail_lv):
    vtune, frequency = bands()
    lv = np.full(frequency.shape, 1.0)
    lv[6, 3] = table_lv
    figures = oscillator.summary(tuning(frequency, vtune, lv_voltage=lv), 1.2,
                                 rails_run([4.0e9, 4.3e9], lv=rail_lv))
    assert figures["lv_max_v"] == pytest.approx(1.31)


@pytest.mark.parametrize("table_vce,rail_vce", [(1.55, 1.3), (1.3, 1.55)], ids=["table", "rails"])
def test_summary_vce_max_from_either_run(table_vce, rail_vce):
    vtune, frequency = bands()
    figures = oscillator.summary(tuning(frequency, vtune, vce=np.full(frequency.shape, table_vce)), 1.2,
                                 rails_run([4.0e9, 4.3e9], vce=rail_vce))
    assert figures["npn_vce_max_v"] == pytest.approx(1.55)


@pytest.mark.parametrize("band", [0, 7], ids=["first band", "last band"])
def test_summary_kvco_extremes_in_either_band(band):
    vtune, frequency = bands(gain=200e6)
    # one band flattens in its first segment and steepens in its last
    frequency[band, 0] += 0.175 * 50e6
    frequency[band, -1] += 0.175 * 80e6
    figures = oscillator.summary(tuning(frequency, vtune), 1.2, rails_run([4.0e9, 4.3e9]))
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(150)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(280)


def test_tuning_refuses_garbled_tables():
    vtune, frequency = bands()
    with pytest.raises(MeasurementError):
        tuning(frequency[:, :4], vtune)
    with pytest.raises(MeasurementError):
        tuning(-frequency, vtune)
    bad = frequency.copy()
    bad[2, 2] = np.inf
    with pytest.raises(MeasurementError):
        tuning(bad, vtune)


def test_table_file_round_trip(tmp_path):
    vtune, frequency = bands()
    path = tmp_path / "tuning.csv"
    oscillator.write_table(path, tuning(frequency, vtune), "vco bench, corner tt")
    read_vtune, read_frequency, note = oscillator.read_table(path)
    assert read_vtune == pytest.approx(vtune)
    assert read_frequency == pytest.approx(frequency, rel=1e-6)
    assert note == "vco bench, corner tt"
    assert path.read_text().splitlines()[1].startswith("vtune_v,band_0_ghz")


def test_table_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        oscillator.read_table(tmp_path / "absent.csv")
    path = tmp_path / "garbled.csv"
    path.write_text("vtune_v,band_0_ghz\n0.25,4.1\n")
    with pytest.raises(MeasurementError):
        oscillator.read_table(path)
    path.write_text("vtune_v," + ",".join(f"band_{code}_ghz" for code in range(16)) + "\n0.25" + ",1" * 15 + ",x\n")
    with pytest.raises(MeasurementError):
        oscillator.read_table(path)
    eight = "vtune_v," + ",".join(f"band_{code}_ghz" for code in range(8)) + "\n"
    path.write_text(eight + "0.25" + ",4.1" * 8 + "\n0.95" + ",4.2" * 8 + "\n")
    with pytest.raises(MeasurementError):
        oscillator.read_table(path)


NETLIST = """.subckt vco vcc vss vtune tank_p
xq1 tank_p vtune emit vss npn13G2 Nx=4 $ comment
xm1 gate vtune vtune
+ vtune sg13_lv_nmos w=1u l=0.5u
xr1 emit vss vss rppd w=1u l=1u
.ends vco
"""


def test_subckt_devices_joins_continuations():
    ports, devices = oscillator.subckt_devices(NETLIST, "vco")
    assert ports == ["vcc", "vss", "vtune", "tank_p"]
    assert devices[1] == ("xm1", "sg13_lv_nmos", ["gate", "vtune", "vtune", "vtune"])


def test_subckt_devices_refuses_wrong_terminal_count_and_absence():
    with pytest.raises(SimulationError):
        oscillator.subckt_devices(NETLIST.replace("emit vss vss rppd", "emit vss rppd"), "vco")
    with pytest.raises(SimulationError):
        oscillator.subckt_devices(NETLIST, "prescaler")
    with pytest.raises(SimulationError):
        oscillator.subckt_devices(".subckt vco a b\n.ends vco\n", "vco")


def test_stress_finds_the_largest_pair_and_vce():
    mos, npn = oscillator.stress_nodes(NETLIST, "xvco", "vco")
    assert npn == [("xq1", ["tank_p", "vtune", "xvco.emit", "vss"])]
    columns = {"tank_p": np.array([2.5, 3.0]), "vtune": np.array([0.2, 0.0]), "xvco.emit": np.array([1.6, 1.5]),
               "vss": np.zeros(2), "xvco.gate": np.array([1.1, 1.25])}
    lv, lv_device, vce, vce_device = oscillator.stress(columns, mos, npn)
    assert lv == pytest.approx(1.25)
    assert lv_device == "xm1"
    assert vce == pytest.approx(1.5)
    assert vce_device == "xq1"
    backwards = {node: wave[::-1] for node, wave in columns.items()}
    assert oscillator.stress(backwards, mos, npn)[0] == pytest.approx(1.25)


def test_stress_needs_every_node():
    mos, npn = oscillator.stress_nodes(NETLIST, "xvco", "vco")
    with pytest.raises(MeasurementError):
        oscillator.stress({"tank_p": np.zeros(2)}, mos, npn)


def test_subckt_devices_reads_an_extraction_in_lower_case():
    text = ".subckt vco a b e\nXq1 a b e vss npn13g2 nx=4\nX0 e vss vss rppd l=1u w=1u b=0\nCw0 a vss 1e-15\n.ends vco\n"
    _, devices = oscillator.subckt_devices(text, "vco")
    assert devices == [("Xq1", "npn13G2", ["a", "b", "e", "vss"]), ("X0", "rppd", ["e", "vss", "vss"])]
