import sys

from aalis import pump
from aalis.measure import MeasurementError
from aalis.spice import SimulationError, Workspace, emit


def main():
    workspace = Workspace()
    # vtune carries a 0.9 pF cap_cmim in place of the oscillator's varactor node: with the bias
    # cell and the oscillator together, the transient stops at its first step for vtune near 0.25 V
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, vco_load=False)

    searches = pump.window_searches(workspace, fixture)
    up, dn = pump.pump_currents(workspace, fixture, [fixture.vdd / 2])
    stress, device, duration = pump.stress_run(workspace, fixture, fixture.window()[0])
    print(f"largest lv voltage in {device}", file=sys.stderr)

    emit("static_phase_error_ps", pump.static_phase_error(searches) * 1e12)
    for search, end in zip(searches, ("low", "high")):
        emit(f"skew_{end}_ps", search.skew * 1e12)
    emit("icp_up_ua", up[0] * 1e6)
    emit("icp_dn_ua", dn[0] * 1e6)
    emit("reset_pulse_ps", max(min(s.final.up_width, s.final.dn_width) for s in searches) * 1e12)
    emit("pump_power_mw", sum(s.final.power for s in searches) / len(searches) * 1e3)
    emit("lv_voltage_max_v", stress)
    emit("lv_over_limit_ps", duration * 1e12)
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
