import math

import numpy as np
import pytest

from aalis import tables
from aalis.spice import SimulationError
from aalis.tables import TableError


def single_pole(frequency, beta, ft):
    return beta / (1 + 1j * frequency * beta / ft)


def edge(t, at, width=5e-12):
    return np.tanh((t - at) / width)


# tables on disk

def test_table_round_trip(tmp_path):
    path = tmp_path / "cml_tt.csv"
    rows = [{"tail_ua": 300.0, "delay_ps": 14.9}, {"tail_ua": 400.0, "delay_ps": 11.4}]
    tables.write_table(path, ("tail_ua", "delay_ps"), rows, "test")
    assert path.read_text().splitlines()[0] == "# test"
    assert tables.read_table(path) == rows


def test_empty_table_is_neither_written_nor_read(tmp_path):
    path = tmp_path / "empty.csv"
    with pytest.raises(TableError):
        tables.write_table(path, ("tail_ua",), [], "test")
    path.write_text("# test\ntail_ua,delay_ps\n")
    with pytest.raises(TableError):
        tables.read_table(path)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(TableError):
        tables.read_table(tmp_path / "absent.csv")
    path = tmp_path / "garbled.csv"
    path.write_text("tail_ua,delay_ps\n300,14.9\n400,n/a\n")
    with pytest.raises(TableError, match="row 3"):
        tables.read_table(path)
    path.write_text("tail_ua,delay_ps\n300\n")
    with pytest.raises(TableError):
        tables.read_table(path)


# transit frequency

def test_transit_frequency_of_a_single_pole():
    frequency = np.logspace(7, 12, 51)
    assert tables.transit_frequency(frequency, single_pole(frequency, 700, 250e9)) == pytest.approx(250e9, rel=1e-3)
    assert tables.transit_frequency(frequency, single_pole(frequency, 300, 2e9)) == pytest.approx(2e9, rel=1e-3)


@pytest.mark.parametrize("frequency, gain", [
    (np.logspace(7, 9, 21), np.full(21, 50.0)),
    (np.logspace(7, 9, 21), np.full(21, 2.0)),
    (np.array([1e9, 1e8, 1e10]), np.array([50.0, 10.0, 1.0])),
    (np.logspace(7, 9, 3), np.array([50.0, 1.0])),
])
def test_transit_frequency_refuses_a_sweep_that_misses_the_level(frequency, gain):
    with pytest.raises(TableError):
        tables.transit_frequency(frequency, gain)


def test_fug_check_passes_within_its_tolerance_and_fails_beyond():
    frequency = np.logspace(5, 12, 71)
    gains = np.column_stack([single_pole(frequency, 1e4, 70e9), single_pole(frequency, 1e4, 1e9)])
    assert tables.check_fug([71e9, 0.99e9], frequency, gains) == pytest.approx(0.0143, abs=1e-3)
    with pytest.raises(TableError, match="device 1"):
        tables.check_fug([70e9, 0.9e9], frequency, gains)


# wrdata columns

def test_probes_split_by_device_in_deck_order():
    columns = [np.full(3, value) for value in range(10)]
    split = tables.split_probes(columns, ("ids", "gm", "gds", "fug", "vth"), 2)
    assert split[0]["ids"][0] == 0 and split[0]["vth"][0] == 4
    assert split[1]["ids"][0] == 5 and split[1]["vth"][0] == 9
    with pytest.raises(TableError):
        tables.split_probes(columns[:9], ("ids", "gm", "gds", "fug", "vth"), 2)


def test_complex_columns_of_an_ac_table(tmp_path):
    path = tmp_path / "ac.dat"
    frequency = np.array([1e6, 1e7])
    data = np.column_stack([frequency, [1, 2], [3, 4], frequency, [5, 6], [7, 8]])
    np.savetxt(path, data)
    axis, values = tables.complex_columns(path)
    assert np.array_equal(axis, frequency)
    assert values[1, 0] == 2 + 4j and values[0, 1] == 5 + 7j
    data[1, 3] = 2e7
    np.savetxt(path, data)
    with pytest.raises(SimulationError):
        tables.complex_columns(path)
    with pytest.raises(SimulationError):
        tables.complex_columns(tmp_path / "absent.dat")


def test_appended_ac_runs_split_into_blocks():
    axis = np.array([1e7, 1e8, 1e9])
    frequency = np.tile(axis, 2)
    values = np.arange(12).reshape(6, 2)
    shared, blocks = tables.ac_blocks(frequency, values, 2)
    assert np.array_equal(shared, axis)
    assert blocks[1][0, 0] == 6
    with pytest.raises(TableError):
        tables.ac_blocks(frequency, values, 4)
    frequency[4] = 2e8
    with pytest.raises(TableError):
        tables.ac_blocks(frequency, values, 2)


# mos rows

def sweep_values(ids, gm, gds, fug, vth):
    return [{"ids": np.array(ids), "gm": np.array(gm), "gds": np.array(gds), "fug": np.array(fug),
             "vth": np.array(vth)} for _ in tables.LENGTHS_UM]


def test_mos_rows_read_the_pmos_as_magnitudes():
    values = sweep_values([-1e-6, -100e-6], [25e-6, 1e-3], [1e-7, 2e-5], [1e8, 3e10], [-0.4, -0.4])
    rows = tables.mos_rows(np.array([-0.3, -1.2]), values, -0.6)
    assert len(rows) == 2 * len(tables.LENGTHS_UM)
    on = rows[1]
    assert on["l_um"] == tables.LENGTHS_UM[0]
    assert on["vgs_v"] == pytest.approx(1.2) and on["vov_v"] == pytest.approx(0.8) and on["vds_v"] == 0.6
    assert on["id_w_ua_um"] == pytest.approx(100 / tables.MOS_WIDTH_UM)
    assert on["gm_id_1_v"] == pytest.approx(10) and on["gm_gds"] == pytest.approx(50)
    assert on["ft_ghz"] == pytest.approx(30)
    assert rows[0]["gm_id_1_v"] == pytest.approx(25)


def test_mos_rows_refuse_a_dead_device():
    values = sweep_values([0.0, 1e-4], [0.0, 1e-3], [1e-7, 1e-5], [0.0, 1e10], [0.4, 0.4])
    with pytest.raises(TableError):
        tables.mos_rows(np.array([0.0, 1.2]), values, 0.6)


def test_mos_deck_sweeps_the_pmos_downward():
    deck = tables.mos_deck("sg13_lv_pmos", 1.2)
    assert deck.count("sg13_lv_pmos w=") == len(tables.LENGTHS_UM)
    assert "dc vg 0 -1.2000 -0.0100" in deck
    assert "vd0 d0 0 -0.6000" in deck


# hbt rows

def test_vbe_grid_ends():
    grid = tables.vbe_grid()
    assert grid[0] == tables.VBE_START and grid[-1] == pytest.approx(tables.VBE_STOP)
    assert np.allclose(np.diff(grid), tables.VBE_STEP)


def test_hbt_rows_keep_the_table_range():
    frequency = np.logspace(7, 12, 51)
    vbe = np.array([0.6, 0.8, 1.0])
    area = tables.EMITTER_AREA_UM2
    collector = np.array([0.001e-3 * area, 300e-6, 5e-3])
    dc = np.array([-collector, -collector / 500, -collector, -collector / 400])
    blocks = []
    for ic in collector:
        gain = single_pole(frequency, 500, 200e9)
        gm = ic / 0.0259
        blocks.append(np.column_stack([np.full(frequency.size, gm), gm / gain,
                                       np.full(frequency.size, gm), gm / gain]))
    rows = tables.hbt_rows(vbe, dc, frequency, blocks)
    assert [row["vce_v"] for row in rows] == list(tables.HBT_VCE)
    row = rows[0]
    assert row["vbe_v"] == 0.8
    assert row["jc_ma_um2"] == pytest.approx(0.3 / area)
    assert row["beta"] == pytest.approx(500)
    assert row["gm_ms"] == pytest.approx(300e-6 / 0.0259 * 1e3)
    assert row["ft_ghz"] == pytest.approx(200, rel=1e-3)
    assert row["tau_ps"] == pytest.approx(1e12 / (2 * math.pi * 200e9), rel=1e-3)
    assert rows[1]["beta"] == pytest.approx(400)
    with pytest.raises(TableError):
        tables.hbt_rows(vbe, dc, frequency, blocks[:2])


def test_hbt_ac_deck_runs_each_point_once():
    deck = tables.hbt_deck([0.8, 0.85])
    assert deck.count("alter vb dc") == 2 and deck.count("ac dec") == 2
    assert "set appendwrite" in deck and "dc vb" not in deck
    assert "dc vb" in tables.hbt_deck()


# cml gate

def test_load_of_the_prescaler_latch():
    assert tables.load_length_um(300) == 3.6
    assert tables.load_ohm(3.6) == pytest.approx(1000, rel=2e-3)
    assert tables.load_ohm(tables.load_length_um(100)) == pytest.approx(3000, rel=2e-3)


def test_gate_delay_on_both_edges():
    t = np.arange(0, 600e-12, 0.2e-12)
    before = edge(t, 100e-12) - edge(t, 400e-12) - 1
    after = edge(t, 115e-12) - edge(t, 412e-12) - 1
    rise, fall = tables.gate_delay(t, before, after)
    assert rise == pytest.approx(15e-12, abs=0.05e-12)
    assert fall == pytest.approx(12e-12, abs=0.05e-12)


def test_gate_delay_refuses_a_missing_or_early_edge():
    t = np.arange(0, 600e-12, 0.2e-12)
    before = edge(t, 100e-12) - edge(t, 400e-12) - 1
    with pytest.raises(TableError):
        tables.gate_delay(t, before, np.full(t.size, -0.3))
    with pytest.raises(TableError):
        tables.gate_delay(t, before, edge(t, 90e-12) - edge(t, 412e-12) - 1)


def test_cml_rows_need_two_columns_a_chain():
    t = np.arange(0, 600e-12, 0.2e-12)
    before = 0.3 * (edge(t, 100e-12) - edge(t, 400e-12) - 1)
    after = 0.3 * (edge(t, 110e-12) - edge(t, 410e-12) - 1)
    rows = tables.cml_rows(t, [before, after] * len(tables.TAIL_UA))
    assert [row["tail_ua"] for row in rows] == list(tables.TAIL_UA)
    assert rows[0]["delay_ps"] == pytest.approx(10, abs=0.05)
    assert rows[0]["swing_v"] == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(TableError):
        tables.cml_rows(t, [before, after])


# key figures

def test_peak_inside_the_rows_and_not_at_their_end():
    rows = [{"jc": jc, "ft": ft, "vce": 0.9} for jc, ft in ((1, 100), (10, 300), (40, 350), (50, 340))]
    assert tables.peak(rows, "jc", "ft", {"vce": 0.9}) == (40, 350)
    with pytest.raises(TableError, match="end"):
        tables.peak(rows[:3], "jc", "ft", {"vce": 0.9})
    with pytest.raises(TableError):
        tables.peak(rows, "jc", "ft", {"vce": 1.5})


def test_interpolate_and_nearest():
    rows = [{"jc": 1.0, "ft": 100.0, "l": 1}, {"jc": 10.0, "ft": 200.0, "l": 1}, {"jc": 2.0, "ft": 0.0, "l": 2}]
    assert tables.interpolate(rows, "jc", "ft", math.sqrt(10), {"l": 1}, log=True) == pytest.approx(150)
    assert tables.interpolate(rows, "jc", "ft", 5.5, {"l": 1}) == pytest.approx(150)
    with pytest.raises(TableError):
        tables.interpolate(rows, "jc", "ft", 20, {"l": 1})
    assert tables.nearest(rows, "jc", 3, {"l": 1})["ft"] == 100
    assert tables.nearest(rows, "jc", 3)["l"] == 2
