import sys

import numpy as np

from aalis import oscillator, pump
from aalis.measure import MeasurementError, spur_dbc
from aalis.spice import SimulationError, Workspace, emit

VTUNE_BAND = 8
GAIN_STEP = 0.05


def largest_gain(codes, vtune, frequency):
    """(Hz/V, band code) of the steepest band between two tuning voltages."""
    vtune = np.asarray(vtune, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    codes = list(codes)
    if vtune.shape != (2,) or not vtune[1] > vtune[0]:
        raise MeasurementError("the gain needs two rising tuning voltages")
    if frequency.shape != (len(codes), 2) or not codes:
        raise MeasurementError(f"frequencies of shape {frequency.shape} do not match {len(codes)} bands")
    if not np.all(np.isfinite(frequency)):
        raise MeasurementError("a band frequency is not finite")
    slopes = np.diff(frequency, axis=1)[:, 0] / (vtune[1] - vtune[0])
    if np.any(slopes <= 0):
        band = codes[int(np.argmin(slopes))]
        raise MeasurementError(f"band {band} has a gain of {slopes.min() / 1e6:.1f} MHz/V near {vtune.mean():.2f} V")
    steepest = int(np.argmax(slopes))
    return float(slopes[steepest]), codes[steepest]


def main():
    workspace = Workspace()
    if not pump.subckt_has_devices(workspace.netlist, "vco"):
        raise SimulationError("the spur bench needs the oscillator, and its subcircuit is empty")
    # the oscillator is off and only loads vtune, so its varactors take the kit's quasi-static model:
    # with the rf model's non-quasi-static channel the charge runs at ff stepped at 0.07 ps
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, vco_load=True, band=VTUNE_BAND,
                           varactor_rf=0)
    lock = fixture.vdd / 2

    search = pump.zero_charge_skew(workspace, fixture, lock, "charge_lock")
    ripple = pump.lock_ripple(workspace, fixture, lock, search.skew, "ripple")

    # every band either side of the lock voltage, the steepest sets the spur
    tuning = oscillator.tuning_table(workspace, voltages=[lock - GAIN_STEP, lock + GAIN_STEP])
    kvco, band = largest_gain(tuning.codes, tuning.vtune, tuning.frequency)

    emit("spur_dbc", spur_dbc(ripple, kvco, pump.FREF))
    emit("kvco_mhz_per_v", kvco / 1e6)
    emit("kvco_band", band)
    emit("ripple_uv", ripple * 1e6)
    emit("skew_lock_ps", search.skew * 1e12)
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
