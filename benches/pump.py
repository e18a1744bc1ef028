import sys

from aalis import pump
from aalis.measure import MeasurementError
from aalis.spice import SimulationError, Workspace, emit


def main():
    workspace = Workspace()
    if not pump.subckt_has_devices(workspace.netlist, "vco"):
        raise SimulationError("the pump bench loads vtune with the oscillator, and its subcircuit is empty")
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, vco_load=True)
    low, high = fixture.window()
    points = [low, fixture.vdd / 2, high]

    currents = pump.current_table(workspace, fixture, points)
    print("code  vctrl_v  up_ua  dn_ua", file=sys.stderr)
    for code, (up, dn) in currents.items():
        for vctrl, up_value, dn_value in zip(points, up, dn):
            print(f"{code}  {vctrl:.3f}  {up_value * 1e6:.2f}  {dn_value * 1e6:.2f}", file=sys.stderr)

    # the reset code's currents at each end set the first step of that end's search
    up, dn = currents[pump.RESET_CODE]
    ends = {low: (up[0], dn[0]), high: (up[-1], dn[-1])}
    searches = pump.window_searches(workspace, fixture, ends, pump.stress_nodes(workspace.netlist))
    runs = [run for search in searches for run in search.runs]
    stress, device, duration = pump.largest_stress(runs)
    print(f"largest lv voltage in {device}", file=sys.stderr)

    emit("static_phase_error_ps", pump.static_phase_error(searches) * 1e12)
    for search, end in zip(searches, ("low", "high")):
        emit(f"skew_{end}_ps", search.skew * 1e12)
    emit("icp_up_ua", up[1] * 1e6)
    emit("icp_dn_ua", dn[1] * 1e6)
    emit("icp_mismatch_max_pct", pump.largest_mismatch(currents))
    emit("reset_pulse_ps", max(min(s.final.up_width, s.final.dn_width) for s in searches) * 1e12)
    emit("pump_power_mw", sum(s.final.power for s in searches) / len(searches) * 1e3)
    emit("lv_max_v", stress)
    emit("lv_over_limit_ps", duration * 1e12)
    emit("charge_runs", len(runs))
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
