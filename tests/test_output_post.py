import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalis.measure import MeasurementError
from aalis.spice import SimulationError
from benches.output_post import MINIMUM_PERIODS, WAVEFORM, figures

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 1e-9
EDGE = 30e-12


def square(time, duty, delay=0.0):
    """A clock between 0 and VDD with linear edges centred on the ideal crossings."""
    starts = delay + PERIOD * np.arange(-1, time[-1] / PERIOD + 1)
    corners = np.column_stack([starts - EDGE / 2, starts + EDGE / 2,
                               starts + duty * PERIOD - EDGE / 2, starts + duty * PERIOD + EDGE / 2])
    levels = np.tile([0.0, VDD, VDD, 0.0], len(starts))
    return np.interp(time, corners.ravel(), levels)


def write(path, clock_duty, spine_duty, periods=MINIMUM_PERIODS + 3):
    time = np.arange(0, periods * PERIOD, 1e-12)
    clock = square(time, clock_duty, 0.25 * PERIOD)
    spine = square(time, spine_duty, 0.3 * PERIOD)
    np.savetxt(path, np.column_stack([time, clock, time, spine]))
    return path


def test_known_duty_and_frequency(tmp_path):
    result = figures(write(tmp_path / WAVEFORM, 0.45, 0.55), VDD)
    assert result["duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert result["spine_duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert result["out_freq_ghz"] == pytest.approx(1.0, rel=1e-4)


def test_signals_keep_their_order(tmp_path):
    result = figures(write(tmp_path / WAVEFORM, 0.55, 0.45), VDD)
    assert result["duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert result["spine_duty_pct"] == pytest.approx(45.0, abs=0.05)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures(write(tmp_path / WAVEFORM, 0.5, 0.5, periods=MINIMUM_PERIODS // 2), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path / WAVEFORM, VDD)


def test_one_signal_fails(tmp_path):
    time = np.arange(0, 120 * PERIOD, 1e-12)
    path = tmp_path / WAVEFORM
    np.savetxt(path, np.column_stack([time, square(time, 0.5)]))
    with pytest.raises(SimulationError):
        figures(path, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / WAVEFORM
    path.write_text("time clock\n0 nan\n")
    with pytest.raises((SimulationError, ValueError)):
        figures(path, VDD)


def test_script_exits_non_zero_without_waveform(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "benches.output_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "duty_pct" not in result.stdout
