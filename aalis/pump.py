import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from aalis.measure import MeasurementError, crossings, tone_amplitude
from aalis.oscillator import subckt_devices
from aalis.spice import SimulationError

FREF = 125e6
PERIOD = 1 / FREF
ICP_NOMINAL = 200e-6
CODES = {0: 175e-6, 1: 200e-6, 2: 225e-6, 3: 250e-6}
WINDOW_MARGIN = 0.25
EDGE = 40e-12
FIRST_EDGE = 1e-9
SETTLING_CYCLES = 1
MAX_STEP = 2e-12

# wire loads of the top level, in farads
WIRES = {"up": 8e-15, "up_b": 8e-15, "dn": 8e-15, "dn_b": 8e-15, "vctrl": 15e-15, "vtune": 30e-15,
         "iref_pump": 30e-15, "ref": 20e-15, "fb": 20e-15}


def subckt_has_devices(netlist, name):
    """True when the subcircuit NAME in a netlist file holds at least one element line."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        return False
    body = [line.strip() for line in match.group(1).splitlines()]
    return any(line and line[0] not in "*+." for line in body)


@dataclass
class Fixture:
    """What surrounds the detector and pump: supplies, code, the load on vtune."""

    vdd: float
    vcc: float
    code: int = 1
    vco_load: bool = False
    c3: float = 0.9e-12
    band: int = 4
    wires: dict = field(default_factory=lambda: dict(WIRES))

    def __post_init__(self):
        if self.code not in CODES:
            raise ValueError(f"pump code {self.code} is not one of {sorted(CODES)}")

    def window(self):
        return WINDOW_MARGIN, self.vdd - WINDOW_MARGIN

    def supplies(self):
        return "\n".join([
            f"vvcc vcc 0 {self.vcc:.4f}",
            f"vvdd vdd 0 {self.vdd:.4f}",
            f"vvddp vddp 0 {self.vdd:.4f}",
        ])

    def bias(self, vco_present=None):
        """The bias cell, enabled, with the other blocks' npn references on its unused outputs."""
        vco_present = self.vco_load if vco_present is None else vco_present
        lines = ["xbias vcc vdd 0 vdd bias_ok iref_vco iref_cml iref_output iref_bias bias",
                 "vmeter_iref iref_bias iref_pump 0"]
        loads = [("iref_cml", 3), ("iref_output", 1)]
        if not vco_present:
            loads.append(("iref_vco", 1))
        for net, count in loads:
            for index in range(count):
                lines.append(f"xqref_{net}{index} {net} {net} {net}_e{index} 0 npn13G2 Nx=1")
                lines.append(f"xrref_{net}{index} {net}_e{index} 0 0 rppd w=1u l=7.5u")
        return "\n".join(lines)

    def controls(self):
        bits = {"icp1": (self.code >> 1) & 1, "icp0": self.code & 1, "hold": 0}
        lines = []
        for name, level in bits.items():
            lines.append(f"vset_{name} {name}_set 0 {level * self.vdd:.4f}")
            lines.append(f"xrset_{name} {name}_set {name} 0 rppd w=1u l=3.5u")
        return "\n".join(lines)

    def tune_load(self):
        """vtune's third-pole capacitor: the oscillator held off, or a stand-in cap_cmim."""
        if self.vco_load:
            levels = [self.vdd * ((self.band >> bit) & 1) for bit in (2, 1, 0)]
            return "\n".join([
                f"vband2 band2 0 {levels[0]:.4f}",
                f"vband1 band1 0 {levels[1]:.4f}",
                f"vband0 band0 0 {levels[2]:.4f}",
                "xvco vcc 0 vtune band2 band1 band0 0 iref_vco tank_p tank_n div_p div_n clk_p clk_n vco",
                "xcoil tank_p tank_n vcc coil",
                "xw_tank_p tank_p 0 cparasitic c=15f",
                "xw_tank_n tank_n 0 cparasitic c=15f",
                "xw_div_p div_p 0 cparasitic c=15f",
                "xw_div_n div_n 0 cparasitic c=15f",
                "xw_clk_p clk_p 0 cparasitic c=15f",
                "xw_clk_n clk_n 0 cparasitic c=15f",
            ])
        side = np.sqrt(self.c3 / 1.5e-15)
        return f"xc3 vtune 0 cap_cmim w={side:.2f}u l={side:.2f}u"

    def wire_loads(self):
        return "\n".join(f"xw_{net} {net} 0 cparasitic c={value * 1e15:.3g}f"
                         for net, value in self.wires.items())


def clock(name, delay, vdd):
    """A 125 MHz clock with real edges behind a kit resistor of about 330 ohm."""
    high = PERIOD / 2 - EDGE
    return "\n".join([
        f"vsrc_{name} {name}_src 0 pulse(0 {vdd:.4f} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        f"xrsrc_{name} {name}_src {name} 0 rppd w=1u l=1u",
    ])


def charge_deck(fixture, vctrl, skew, path, cycles=1):
    """Detector, pump and filter held near vctrl, fb later than ref by skew; waveforms go to path.

    The run settles for SETTLING_CYCLES reference cycles and then lasts the given number more."""
    stop = FIRST_EDGE + (SETTLING_CYCLES + cycles - 0.5) * PERIOD + 0.2e-9
    vectors = "i(vmeter_pump) v(up_b) v(dn) v(ref) v(fb) i(vvddp) i(vmeter_iref) v(vctrl) v(vtune)"
    return "\n".join([
        ".options method=trap",
        fixture.supplies(),
        fixture.bias(),
        fixture.controls(),
        clock("ref", FIRST_EDGE, fixture.vdd),
        clock("fb", FIRST_EDGE + skew, fixture.vdd),
        "xpfd vddp 0 ref fb up up_b dn dn_b pfd",
        "xpump vddp 0 iref_pump up up_b dn dn_b icp1 icp0 hold vctrl_pump charge_pump",
        "vmeter_pump vctrl_pump vctrl 0",
        "xfilter vctrl vtune 0 loop_filter",
        fixture.tune_load(),
        fixture.wire_loads(),
        f".ic v(vctrl)={vctrl:.4f} v(xfilter.zero)={vctrl:.4f} v(vtune)={vctrl:.4f}",
        ".save " + vectors,
        ".control",
        f"tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {path} {vectors}",
        ".endc",
    ])


def charge_over(t, current, start, stop):
    """Integral of current from start to stop, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or current.shape != t.shape or t.size < 2:
        raise MeasurementError("time and current differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasurementError("the current holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def pulse_width(t, v, level, after, active="high"):
    """Width of the first active-high (or active-low) pulse of v that starts at or after a time."""
    if active not in ("high", "low"):
        raise MeasurementError(f"a pulse is active high or low, not {active!r}")
    start, end = ("rise", "fall") if active == "high" else ("fall", "rise")
    rises = crossings(t, v, level, start)
    rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasurementError(f"no pulse starts after {after:.4g} s")
    falls = crossings(t, v, level, end)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError(f"the pulse at {rises[0]:.4g} s does not end")
    return float(falls[0] - rises[0])


@dataclass
class ChargeRun:
    skew: float
    charge: float
    up_width: float
    dn_width: float
    power: float
    reference_current: float


def read_charge_run(table, fixture, skew):
    """Net charge of the last whole cycle and the pulses inside it."""
    t, columns = table
    if len(columns) != 9:
        raise SimulationError(f"the charge run wrote {len(columns)} vectors, not 9")
    current, up_b, dn, ref, fb, supply, reference, vctrl, vtune = columns
    edge = FIRST_EDGE + SETTLING_CYCLES * PERIOD
    start, stop = edge - PERIOD / 2, edge + PERIOD / 2
    charge = charge_over(t, current, start, stop)
    level = fixture.vdd / 2
    up_width = pulse_width(t, up_b, level, start, active="low")
    dn_width = pulse_width(t, dn, level, start)
    power = -charge_over(t, supply, start, stop) / PERIOD * fixture.vdd
    inside = (t >= start) & (t <= stop)
    reference_current = float(np.mean(reference[inside]))
    return ChargeRun(skew, charge, up_width, dn_width, power, reference_current)


def net_charge(workspace, fixture, vctrl, skew, name):
    """One transient: net charge into the filter over the last reference cycle."""
    data = f"{name}.txt"
    workspace.run(name, charge_deck(fixture, vctrl, skew, data))
    run = read_charge_run(workspace.table(data), fixture, skew)
    if not 50e-6 < run.reference_current < 200e-6:
        raise SimulationError(f"{name}: the pump's reference current is {run.reference_current * 1e6:.1f} uA;"
                              " the bias cell did not start")
    return run


@dataclass
class Search:
    vctrl: float
    skew: float
    runs: list

    @property
    def final(self):
        return min(self.runs, key=lambda run: abs(run.charge))


def zero_charge_skew(workspace, fixture, vctrl, name, max_runs=6, tolerance=0.1e-12):
    """Skew of fb after ref (s) at which the net charge over a cycle is zero, by secant steps."""
    if max_runs < 2:
        raise ValueError("the search needs at least two runs")
    runs = [net_charge(workspace, fixture, vctrl, 0.0, f"{name}_0")]
    slope = CODES[fixture.code]
    next_skew = -runs[0].charge / slope
    for index in range(1, max_runs):
        run = net_charge(workspace, fixture, vctrl, next_skew, f"{name}_{index}")
        runs.append(run)
        if abs(run.charge) <= tolerance * slope:
            return Search(vctrl, run.skew, runs)
        previous = runs[-2]
        if run.skew == previous.skew:
            break
        slope = (run.charge - previous.charge) / (run.skew - previous.skew)
        if not 0.2 * ICP_NOMINAL < slope < 3 * ICP_NOMINAL:
            raise MeasurementError(f"{name}: charge against skew has slope {slope * 1e6:.1f} uA,"
                                   " not a pump current; the detector or pump is broken")
        next_skew = run.skew - run.charge / slope
    best = min(runs, key=lambda run: abs(run.charge))
    raise MeasurementError(f"{name}: no zero-charge skew within {max_runs} runs; best"
                           f" {best.skew * 1e12:.2f} ps leaves {best.charge * 1e15:.3f} fC")


def static_phase_error(searches):
    """Largest magnitude of the zero-charge skew over the searches, in seconds."""
    skews = [search.skew for search in searches]
    if not skews or not np.all(np.isfinite(skews)):
        raise MeasurementError("no zero-charge skews to judge")
    return float(np.max(np.abs(skews)))


def window_searches(workspace, fixture, max_runs=6, workers=2):
    """Zero-charge searches at both ends of the tuning window, two at a time."""
    low, high = fixture.window()
    jobs = [(low, "charge_low"), (high, "charge_high")]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(zero_charge_skew, workspace, fixture, vctrl, name, max_runs)
                   for vctrl, name in jobs]
        return [future.result() for future in futures]


def current_deck(fixture, vctrl_values, path_stem):
    """The pump with up or dn held on and vctrl forced, swept over vctrl."""
    low, high = min(vctrl_values), max(vctrl_values)
    step = 0.01
    on, off = f"{fixture.vdd:.4f}", "0"
    return "\n".join([
        fixture.supplies(),
        fixture.bias(vco_present=False),
        fixture.controls(),
        f"vup up 0 {off}",
        f"vup_b up_b 0 {on}",
        f"vdn dn 0 {off}",
        f"vdn_b dn_b 0 {on}",
        "xpump vddp 0 iref_pump up up_b dn dn_b icp1 icp0 hold vctrl charge_pump",
        "vforce vctrl 0 0.6",
        ".control",
        f"alter vup dc={on}",
        "alter vup_b dc=0",
        f"dc vforce {low - step:.3f} {high + step:.3f} {step}",
        f"wrdata {path_stem}_up.txt i(vforce) i(vmeter_iref)",
        "alter vup dc=0",
        f"alter vup_b dc={on}",
        f"alter vdn dc={on}",
        "alter vdn_b dc=0",
        f"dc vforce {low - step:.3f} {high + step:.3f} {step}",
        f"wrdata {path_stem}_dn.txt i(vforce) i(vmeter_iref)",
        ".endc",
    ])


def pump_currents(workspace, fixture, vctrl_values, name="pump_current"):
    """Up and dn currents (A) at each vctrl for the fixture's code, as two arrays."""
    vctrl_values = np.atleast_1d(np.asarray(vctrl_values, dtype=float))
    if vctrl_values.size == 0 or not np.all(np.isfinite(vctrl_values)):
        raise MeasurementError("no vctrl values to measure at")
    stem = f"{name}_code{fixture.code}"
    workspace.run(stem, current_deck(fixture, vctrl_values, stem))
    results = []
    for side, sign in (("up", 1.0), ("dn", -1.0)):
        v, (current, reference) = workspace.table(f"{stem}_{side}.txt")
        if np.any(np.abs(reference) < 50e-6):
            raise SimulationError(f"{stem}: the bias cell gave the pump no reference current")
        results.append(sign * np.interp(vctrl_values, v, current))
    return results[0], results[1]


def current_table(workspace, fixture, vctrl_values, codes=tuple(CODES), workers=2):
    """{code: (up, dn)} over vctrl_values, one run a code."""
    fixtures = {code: replace(fixture, code=code) for code in codes}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {code: pool.submit(pump_currents, workspace, fixtures[code], vctrl_values)
                   for code in codes}
        return {code: future.result() for code, future in futures.items()}


def ripple_amplitude(t, v, frequency_hz, cycles):
    """Peak amplitude at frequency_hz over the last whole cycles, less a straight-line drift.

    The drift is taken from the means of the first and last cycle, which a tone at frequency_hz
    leaves untouched."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError("time and value differ in shape")
    if cycles < 2:
        raise MeasurementError("the drift needs at least two cycles")
    period = 1 / frequency_hz
    start = t[-1] - cycles * period
    if t.size < 4 or start < t[0] - 1e-9 * period:
        raise MeasurementError(f"the waveform is shorter than {cycles} cycles")
    grid = start + np.arange(64 * cycles) * period / 64
    samples = np.interp(grid, t, v)
    first, last = samples[:64].mean(), samples[-64:].mean()
    slope = (last - first) / ((cycles - 1) * period)
    return tone_amplitude(t, v - slope * (t - start), frequency_hz, cycles)


def lock_ripple(workspace, fixture, vctrl, skew, name, cycles=4):
    """Peak ripple (V) at the reference frequency on vtune, held near vctrl at the given skew."""
    data = f"{name}.txt"
    workspace.run(name, charge_deck(fixture, vctrl, skew, data, cycles=cycles))
    t, columns = workspace.table(data)
    if len(columns) != 9:
        raise SimulationError(f"the ripple run wrote {len(columns)} vectors, not 9")
    reference = columns[6]
    if not 50e-6 < float(np.mean(reference)) < 200e-6:
        raise SimulationError(f"{name}: the bias cell gave the pump no reference current")
    return ripple_amplitude(t, columns[8], FREF, cycles)


LV_LIMIT = 1.32
PORTS = {
    "pfd": ("xpfd", "vddp 0 ref fb up up_b dn dn_b"),
    "charge_pump": ("xpump", "vddp 0 iref_pump up up_b dn dn_b icp1 icp0 hold vctrl_pump"),
}


def lv_devices(netlist):
    """(block, device, nodes) of every lv MOS of the detector and pump, named as the charge deck names them."""
    text = Path(netlist).read_text()
    devices = []
    for block, (instance, outside) in PORTS.items():
        ports, members = subckt_devices(text, block)
        connections = dict(zip(ports, outside.split()))
        for device, model, nodes in members:
            if model.startswith("sg13_lv"):
                mapped = [connections.get(node, f"{instance}.{node}") if node not in ("0", "gnd") else "0"
                          for node in nodes]
                devices.append((block, device, mapped))
    return devices


def over_limit(t, waves, devices, start, stop, limit=LV_LIMIT):
    """Largest voltage between two terminals of any device, and how long some device exceeds limit.

    waves maps a node to its waveform; the time over the limit is counted between start and stop."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the stress window holds no samples")
    over = np.zeros(t.size, dtype=bool)
    worst, where = 0.0, ""
    for block, device, nodes in devices:
        try:
            series = [np.zeros(t.size) if node == "0" else np.asarray(waves[node], dtype=float) for node in nodes]
        except KeyError as missing:
            raise MeasurementError(f"node {missing.args[0]} was not saved") from None
        for first in range(4):
            for second in range(first + 1, 4):
                difference = np.abs(series[first] - series[second])
                over |= inside & (difference > limit)
                peak = float(difference[inside].max())
                if peak > worst:
                    worst, where = peak, f"{block}.{device}"
    steps = np.diff(t)
    duration = float(np.sum(steps[over[1:] & over[:-1]]))
    return worst, where, duration


def stress_run(workspace, fixture, vctrl, name="stress"):
    """The charge run at zero skew with every detector and pump node saved; (volts, device, seconds a cycle)."""
    devices = lv_devices(workspace.netlist)
    nodes = sorted({node for _, _, group in devices for node in group} - {"0"})
    data = f"{name}.txt"
    deck = charge_deck(fixture, vctrl, 0.0, data)
    vectors = " ".join(f"v({node})" for node in nodes)
    lines = []
    for line in deck.splitlines():
        if line.startswith(".save "):
            line = ".save " + vectors
        elif line.startswith("wrdata "):
            line = f"wrdata {data} {vectors}"
        lines.append(line)
    workspace.run(name, "\n".join(lines))
    t, columns = workspace.table(data)
    if len(columns) != len(nodes):
        raise SimulationError(f"the stress run wrote {len(columns)} vectors, not {len(nodes)}")
    edge = FIRST_EDGE + SETTLING_CYCLES * PERIOD
    return over_limit(t, dict(zip(nodes, columns)), devices, edge - PERIOD / 2, edge + PERIOD / 2)
