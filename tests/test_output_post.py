import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalis.measure import MeasurementError
from aalis.spice import SimulationError
from benches.output_post import GATE_CASES, MINIMUM_PERIODS, WAVEFORM, figures, gate_figures

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 1e-9
EDGE = 30e-12
STEP = 2e-12


def square(time, duty, delay=0.0):
    """A clock between 0 and VDD with linear edges centred on the ideal crossings."""
    starts = delay + PERIOD * np.arange(-1, time[-1] / PERIOD + 1)
    corners = np.column_stack([starts - EDGE / 2, starts + EDGE / 2,
                               starts + duty * PERIOD - EDGE / 2, starts + duty * PERIOD + EDGE / 2])
    levels = np.tile([0.0, VDD, VDD, 0.0], len(starts))
    return np.interp(time, corners.ravel(), levels)


def pulses(time, spans):
    """Low with a high pulse over each (rise, fall), linear edges centred on the instants."""
    level = np.zeros(time.size)
    for rise, fall in spans:
        level = np.maximum(level, np.interp(time, [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2],
                                            [0.0, VDD, VDD, 0.0], left=0.0, right=0.0))
    return level


def write_duty(path, clock_duty, spine_duty, periods=MINIMUM_PERIODS + 3):
    time = np.arange(0, periods * PERIOD, STEP)
    clock = square(time, clock_duty, 0.25 * PERIOD)
    spine = square(time, spine_duty, 0.3 * PERIOD)
    np.savetxt(path, np.column_stack([time, clock, time, spine]))
    return path


def write_gate(path, spans, raised=10e-9, lowered=15.3e-9, stop=19e-9):
    time = np.arange(0, stop, STEP)
    clk_en = pulses(time, [(raised, lowered)])
    np.savetxt(path, np.column_stack([time, pulses(time, spans), time, clk_en]))
    return path


def burst(first=10.6e-9, count=5, high=0.5 * PERIOD):
    """Whole pulses from first on, one a period."""
    return [(first + index * PERIOD, first + index * PERIOD + high) for index in range(count)]


def write_run(directory, duty=0.5, cases=None):
    write_duty(directory / WAVEFORM, duty, duty)
    for name in GATE_CASES:
        write_gate(directory / name, (cases or {}).get(name, burst()))
    return directory


def test_known_duty_and_frequency(tmp_path):
    write_run(tmp_path)
    write_duty(tmp_path / WAVEFORM, 0.45, 0.55)
    result = figures(tmp_path, VDD)
    assert result["duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert result["spine_duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert result["out_freq_ghz"] == pytest.approx(1.0, rel=1e-4)


def test_clean_gate_gives_no_edges_and_whole_pulses(tmp_path):
    result = figures(write_run(tmp_path), VDD)
    assert result["gated_edges"] == 0
    assert result["shortest_pulse_ps"] == pytest.approx(500.0, abs=2.0)


def test_an_edge_while_clk_en_is_low_is_counted(tmp_path):
    stopped = [(2e-9, 2.6e-9)]
    write_run(tmp_path, cases={GATE_CASES[0]: stopped + burst()})
    assert figures(tmp_path, VDD)["gated_edges"] == 2


def test_a_pulse_after_the_closing_ones_is_counted(tmp_path):
    # clk_en falls at 15.3 ns; pulses that start within two periods (15.6 and 16.6 ns) may close the
    # burst through the two flip-flops, and the one at 17.6 ns leaks through the gate
    edges, _ = gate_figures(write_gate(tmp_path / GATE_CASES[0], burst(count=8)), VDD)
    assert edges == 2
    edges, _ = gate_figures(write_gate(tmp_path / GATE_CASES[1], burst(count=7)), VDD)
    assert edges == 0


def test_a_runt_is_the_shortest_pulse(tmp_path):
    runt = [(10.6e-9, 10.75e-9)] + burst(first=11.6e-9, count=4)
    write_run(tmp_path, cases={GATE_CASES[1]: runt})
    result = figures(tmp_path, VDD)
    assert result["shortest_pulse_ps"] == pytest.approx(150.0, abs=2.0)
    assert result["gated_edges"] == 0


def test_a_short_low_time_counts_as_a_pulse(tmp_path):
    spans = burst(count=2) + [(12.15e-9, 12.6e-9)] + burst(first=13.6e-9, count=2)
    write_run(tmp_path, cases={GATE_CASES[0]: spans})
    assert figures(tmp_path, VDD)["shortest_pulse_ps"] == pytest.approx(50.0, abs=2.0)


def test_short_duty_record_fails(tmp_path):
    write_run(tmp_path)
    write_duty(tmp_path / WAVEFORM, 0.5, 0.5, periods=MINIMUM_PERIODS // 2)
    with pytest.raises(MeasurementError):
        figures(tmp_path, VDD)


@pytest.mark.parametrize("name", [WAVEFORM, *GATE_CASES])
def test_missing_section_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SimulationError):
        figures(tmp_path, VDD)


def test_clk_en_that_never_rises_fails(tmp_path):
    time = np.arange(0, 19e-9, STEP)
    path = tmp_path / GATE_CASES[0]
    np.savetxt(path, np.column_stack([time, np.zeros(time.size), time, np.zeros(time.size)]))
    with pytest.raises(MeasurementError):
        gate_figures(path, VDD)


def test_record_that_stops_after_clk_en_falls_fails(tmp_path):
    with pytest.raises(MeasurementError):
        gate_figures(write_gate(tmp_path / GATE_CASES[0], burst(), stop=16e-9), VDD)


def test_gate_that_stays_shut_fails(tmp_path):
    with pytest.raises(MeasurementError):
        gate_figures(write_gate(tmp_path / GATE_CASES[0], []), VDD)


def test_one_signal_fails(tmp_path):
    write_run(tmp_path)
    time = np.arange(0, 20 * PERIOD, STEP)
    np.savetxt(tmp_path / GATE_CASES[1], np.column_stack([time, square(time, 0.5)]))
    with pytest.raises(SimulationError):
        figures(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / WAVEFORM).write_text("time clock\n0 nan\n")
    with pytest.raises((SimulationError, ValueError)):
        figures(tmp_path, VDD)


def test_script_exits_non_zero_without_gate_cases(tmp_path):
    write_duty(tmp_path / WAVEFORM, 0.5, 0.5)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "benches.output_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "gated_edges" not in result.stdout
    assert "shortest_pulse_ps" not in result.stdout
