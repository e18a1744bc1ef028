import json
import math
from pathlib import Path

import numpy as np
import pytest

from aalis import loop_model
from aalis.band_search import Bands
from benches import logic

CASES = Path(__file__).resolve().parent.parent / "cases"
TARGET = 32 * logic.FREF


@pytest.fixture
def even():
    """The hand-made table at vdd = 1.2 V, so that the plant's known answers stay put."""
    return Bands.read(CASES / "bands_even16.csv"), 1.2


@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("ss", 1.14), ("ff", 1.26)])
def test_corner_tables_span_the_window_at_their_supply(corner, vdd):
    bands, supply = logic.read_table(corner)
    assert supply == vdd
    assert bands.vtune[0] <= logic.WINDOW_MARGIN and bands.vtune[-1] >= vdd - logic.WINDOW_MARGIN
    assert bands.at(0, vdd / 2) > bands.at(15, vdd / 2)


def parked(bands, vdd, code, cycles=2000):
    plant = logic.Plant(bands, vdd)
    for _ in range(cycles):
        plant.step(code, True, True, 32)
    return plant


# tuning curve beyond the table

def test_frequency_inside_and_beyond_the_table():
    # band 3 at 3.90, 3.95 and 4.02 GHz, 142.9 MHz/V below the middle and 200 MHz/V above it
    vtune = np.array([0.25, 0.6, 0.95])
    curve = np.array([3.90e9, 3.95e9, 4.02e9])
    bands = Bands(vtune, curve + 40e6 * (3 - np.arange(16))[:, None])
    vdd = 1.2
    low, high = 0.05e9 / 0.35, 0.07e9 / 0.35
    assert logic.frequency_at(bands, 3, 0.6, vdd) == pytest.approx(3.95e9)
    assert logic.frequency_at(bands, 3, 0.425, vdd) == pytest.approx(3.925e9)
    assert logic.frequency_at(bands, 3, 0.8, vdd) == pytest.approx(3.95e9 + 0.2 * high)
    assert logic.frequency_at(bands, 3, 0.1, vdd) == pytest.approx(3.90e9 - 0.15 * low)
    assert logic.frequency_at(bands, 3, -1.0, vdd) == pytest.approx(3.90e9 - 0.25 * low)
    assert logic.frequency_at(bands, 3, 2.0, vdd) == pytest.approx(4.02e9 + 0.25 * high)
    assert logic.kvco_at(bands, 3, 0.4) == pytest.approx(low)
    assert logic.kvco_at(bands, 3, 0.7) == pytest.approx(high)


# plant

def test_parked_plant_counts_its_band(even):
    bands, vdd = even
    plant = parked(bands, vdd, 3)
    assert plant.vtune == pytest.approx(vdd / 2, abs=1e-3)
    edges = sum(len(plant.step(3, True, True, 32)) for _ in range(1000))
    expected = 1000 * bands.at(3, vdd / 2) / 32 / logic.FREF
    assert abs(edges - expected) <= 1


def test_parked_plant_counts_by_n(even):
    bands, vdd = even
    plant = parked(bands, vdd, 3)
    edges = sum(len(plant.step(3, True, True, 31)) for _ in range(1000))
    assert abs(edges - 1000 * bands.at(3, vdd / 2) / 31 / logic.FREF) <= 1


def test_hold_charges_c1_through_the_zero_resistor(even):
    bands, vdd = even
    plant = logic.Plant(bands, vdd)
    tau = (logic.FILTER.r + logic.HOLD_RESISTANCE) * logic.FILTER.c1
    cycles = round(tau * logic.FREF)
    for _ in range(cycles):
        plant.step(3, True, False, 32)
    assert plant.state[0] == pytest.approx(vdd / 2 * (1 - math.exp(-1)), rel=0.05)


@pytest.mark.parametrize("offset, rises", [(-20e6, True), (20e6, False)])
def test_released_loop_pulls_toward_the_target(even, offset, rises):
    bands, vdd = even
    bands = Bands(bands.vtune, bands.frequency + TARGET + offset - bands.at(3, vdd / 2))
    plant = parked(bands, vdd, 3)
    # at 150 MHz/V and 150 uA the loop crosses over at 1.2 MHz, so it is given 300 cycles
    for _ in range(300):
        plant.step(3, False, True, 32)
    assert (plant.vtune > vdd / 2) == rises
    assert logic.frequency_at(bands, 3, plant.vtune_mean, vdd) == pytest.approx(TARGET, abs=0.5e6)


def test_plant_follows_the_linear_model(even):
    bands, vdd = even
    # band 2 parks 15 MHz fast, so the loop settles at 0.5 V
    bands = Bands(bands.vtune, bands.frequency + TARGET + 15e6 - bands.at(2, vdd / 2))
    plant = parked(bands, vdd, 2)
    plant.fb_phase = 0.0
    plant.detector = -1
    errors = []
    for _ in range(300):
        edges = plant.step(2, False, True, 32)
        errors.append(edges[0] - logic.PERIOD if edges[0] > logic.PERIOD / 2 else edges[0])
    offset = bands.at(2, vdd / 2) - TARGET
    loop = logic.loop_for(bands, 32)(2, 0.5)
    model = loop_model.frequency_error(loop, np.arange(1, 301) / logic.FREF, offset)
    peak = np.max(np.abs(model))
    assert np.max(np.abs(np.array(errors) - model)) < 0.15 * peak


def test_stopped_fb_gives_no_edges_and_pumps_up(even):
    bands, vdd = even
    plant = parked(bands, vdd, 3)
    edges = [plant.step(3, False, False, 32) for _ in range(100)]
    assert not any(edges)
    assert plant.tune_high and not plant.tune_low


def test_forced_fb_runs_at_its_own_frequency(even):
    bands, vdd = even
    plant = parked(bands, vdd, 3)
    plant.forced_fb = 161e6
    edges = sum(len(plant.step(3, False, True, 32)) for _ in range(1000))
    assert abs(edges - 1288) <= 1
    assert plant.tune_low


# synthesis, reset test and records

def test_synthesis_counts_cells(tmp_path):
    source = tmp_path / "counter.sv"
    source.write_text("module counter(input logic clk, input logic reset_n, output logic [3:0] count);\n"
                      "  always_ff @(posedge clk or negedge reset_n)\n"
                      "    if (!reset_n) count <= '0; else count <= count + 1'b1;\n"
                      "endmodule\n")
    cells = logic.synthesise(tmp_path / "run", [source], "counter")
    assert 4 < cells < 20


@pytest.mark.parametrize("body", [
    "always_comb if (enable) q = d;",
    "always @* if (enable) q = d;",
    "always_latch if (enable) q <= d;",
])
def test_synthesis_fails_on_a_latch(tmp_path, body):
    source = tmp_path / "latch.sv"
    source.write_text(f"module latch(input logic enable, input logic d, output logic q);\n  {body}\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.synthesise(tmp_path / "run", [source], "latch")


def test_synthesis_fails_on_a_syntax_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(input logic a, output logic b);\n  assign b = ;\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.synthesise(tmp_path / "run", [source], "broken")


def test_cell_count_needs_its_report(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.cell_count(tmp_path / "stat.json")
    (tmp_path / "stat.json").write_text(json.dumps({"modules": {"\\other": {"num_cells": 3}}}))
    with pytest.raises(logic.BenchError):
        logic.cell_count(tmp_path / "stat.json")


def test_unknown_outputs_read_once():
    assert logic.unknown_outputs("reset checks = 10\nunknown_outputs = 3\n") == 3
    assert logic.unknown_outputs("unknown_outputs = 0\n") == 0
    for text, code in [("", 0), ("unknown_outputs = 1\nunknown_outputs = 1\n", 0),
                       ("unknown_outputs = x\n", 0), ("unknown_outputs = 0\n", 1)]:
        with pytest.raises(logic.BenchError):
            logic.unknown_outputs(text, code)


def test_case_without_a_record_is_a_failure(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps({"case": "a", "passed": 3, "failed": ["x"], "notes": []}) + "\n")
    results = logic.read_results(path, ["a", "b"])
    assert results == [("a", 3, ["x"], []), ("b", 0, ["left no record"], [])]
    assert logic.read_results(tmp_path / "none.jsonl", ["a"]) == [("a", 0, ["left no record"], [])]


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text('{"case": "a", "passed": 3\n')
    with pytest.raises(logic.BenchError):
        logic.read_results(path, ["a"])


def test_controller_has_no_latch_and_reset_leaves_nothing_unknown(tmp_path):
    assert logic.synthesise(tmp_path / "synthesis") > 500
    assert logic.reset_test(tmp_path / "reset") == 0
