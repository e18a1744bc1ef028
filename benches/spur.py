import sys

import numpy as np

from aalis import oscillator, pump
from aalis.measure import MeasurementError, spur_dbc
from aalis.spice import SimulationError, Workspace, emit

MIDDLE_BAND = 4
GAIN_STEP = 0.05


def oscillator_gain(workspace, vtune):
    """Kvco (Hz/V) of the middle band from short oscillator runs either side of vtune."""
    voltages = np.array([vtune - GAIN_STEP, vtune + GAIN_STEP])
    tuning = oscillator.tuning_table(workspace, codes=[MIDDLE_BAND], voltages=voltages)
    low, high = tuning.at(MIDDLE_BAND)
    slope = float((high - low) / (voltages[1] - voltages[0]))
    if slope <= 0:
        raise MeasurementError(f"band {MIDDLE_BAND} has a gain of {slope / 1e6:.1f} MHz/V near {vtune:.2f} V")
    return slope


def main():
    workspace = Workspace()
    if not pump.subckt_has_devices(workspace.netlist, "vco"):
        raise SimulationError("the spur bench needs the oscillator, and its subcircuit is empty")
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, vco_load=True, band=MIDDLE_BAND)
    lock = fixture.vdd / 2

    search = pump.zero_charge_skew(workspace, fixture, lock, "charge_lock")
    ripple = pump.lock_ripple(workspace, fixture, lock, search.skew, "ripple")
    kvco = oscillator_gain(workspace, lock)

    emit("spur_dbc", spur_dbc(ripple, kvco, pump.FREF))
    emit("kvco_mhz_per_v", kvco / 1e6)
    emit("ripple_uv", ripple * 1e6)
    emit("skew_lock_ps", search.skew * 1e12)
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
