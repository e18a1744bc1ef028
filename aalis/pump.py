import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from aalis import oscillator
from aalis.measure import MeasurementError, crossings, tone_amplitude
from aalis.oscillator import subckt_devices
from aalis.spice import SimulationError

FREF = 125e6
PERIOD = 1 / FREF
CODES = {0: 180e-6, 1: 195e-6, 2: 210e-6, 3: 225e-6}
RESET_CODE = 1
ICP_NOMINAL = CODES[RESET_CODE]
WINDOW_MARGIN = 0.25
EDGE = 40e-12

# one cycle from LEAD before the rising edge, both falling edges and the quiet time inside it;
# the quiet state before the first edge is the operating point, so no settling cycle is run
LEAD = 2e-9
FIRST_EDGE = LEAD

# steps set by the truncation error with tight tolerances, small at the edges and up to
# MAX_STEP between them; against a fixed 1 ps step over a settled second cycle the net charge
# moved by under 0.008 fC (0.05 ps of skew) in the schematic charge runs at tt, ss and ff
MAX_STEP = 50e-12
OPTIONS = "method=trap trtol=1 reltol=1e-4 chgtol=1e-16"

# a tran step of 0.5 ps stopped every ss run at the low end of the window at its first time
# point, in the bias cell's saturated vcc detector, and 1 to 5 ps started at every corner,
# sample and end; the operating point itself can fail in the bias core (tt, vtune at vdd/2),
# which a 1 Tohm shunt on every node or a gentler gmin ramp (gminfactor 2, the OP search
# alone, not the solution) mends, so a run that stops is tried again with those, then seeded
# from the bias cell's own operating point; at ss and -40 c only the shunt and the gentler ramp
# together found it
ATTEMPTS = (
    (False, 2e-12, ""),
    (False, 2e-12, "gminfactor=2"),
    (False, 2e-12, "rshunt=1e12"),
    (False, 2e-12, "rshunt=1e12 gminfactor=2"),
    (True, 2e-12, ""),
    (True, 2e-12, "gminfactor=2"),
    (True, 1e-12, "rshunt=1e12"),
)

# the current decks' dc sweeps take the same rungs with the gentler ramp first: at tt the plain
# sweep of codes 0 and 3 stepped gmin at every point for about 100 CPU-seconds before it failed,
# and the gentler ramp swept all four codes at tt, ss and ff in 2 to 7 CPU-seconds, its currents
# within 2 pA of the plain sweep's where that one ran (schematic, model bench decks)
CURRENT_ATTEMPTS = (ATTEMPTS[1], ATTEMPTS[0]) + ATTEMPTS[2:]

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
    band: int = oscillator.CODES // 2
    varactor_rf: int = 1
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
            return "\n".join([
                *oscillator.band_sources(self.band, self.vdd),
                f"xvco vcc 0 vtune {' '.join(oscillator.BAND_PINS)} 0 iref_vco tank_p tank_n div_p div_n clk_p clk_n vco"
                f" varactor_rf={self.varactor_rf}",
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


def charge_deck(fixture, vctrl, skew, path, cycles=1, nodes=(), attempt=0, nodeset=""):
    """Detector, pump and filter held near vctrl, fb later than ref by skew; waveforms go to path.

    The run lasts the given number of reference cycles, each from LEAD before its rising edge.
    nodes are saved after the nine vectors that read_charge_run reads."""
    seeded, first_step, options = ATTEMPTS[attempt]
    stop = FIRST_EDGE - LEAD + cycles * PERIOD + 0.05e-9
    vectors = ["i(vmeter_pump)", "v(up_b)", "v(dn)", "v(ref)", "v(fb)", "i(vvddp)", "i(vmeter_iref)",
               "v(vctrl)", "v(vtune)"] + [f"v({node})" for node in nodes]
    lines = [
        f".options {OPTIONS} {options}".rstrip(),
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
    ]
    if seeded:
        lines.append(nodeset)
    lines += [
        ".save " + " ".join(vectors),
        ".control",
        f"tran {first_step:.3g} {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {path} " + " ".join(vectors),
        ".endc",
    ]
    return "\n".join(lines)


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
    lv_max: float = 0.0
    lv_device: str = ""
    lv_over: float = 0.0


def read_charge_run(table, fixture, skew, nodes=(), devices=()):
    """Net charge of a one-cycle run, the pulses inside it and the device stress over it.

    nodes name the columns after the first nine, and devices are the lv devices whose largest
    terminal voltage is read from them."""
    t, columns = table
    if len(columns) != 9 + len(nodes):
        raise SimulationError(f"the charge run wrote {len(columns)} vectors, not {9 + len(nodes)}")
    current, up_b, dn, ref, fb, supply, reference, vctrl, vtune = columns[:9]
    start = FIRST_EDGE - LEAD
    stop = start + PERIOD
    charge = charge_over(t, current, start, stop)
    level = fixture.vdd / 2
    up_width = pulse_width(t, up_b, level, start, active="low")
    dn_width = pulse_width(t, dn, level, start)
    power = -charge_over(t, supply, start, stop) / PERIOD * fixture.vdd
    inside = (t >= start) & (t <= stop)
    reference_current = float(np.mean(reference[inside]))
    run = ChargeRun(skew, charge, up_width, dn_width, power, reference_current)
    if devices:
        waves = dict(zip(nodes, columns[9:]))
        run.lv_max, run.lv_device, run.lv_over = over_limit(t, waves, devices, start, stop)
    return run


def net_charge(workspace, fixture, vctrl, skew, name, stress=((), ())):
    """One transient: net charge into the filter over one reference cycle.

    stress is (nodes, devices) for the device voltages, or empty."""
    nodes, devices = stress
    data = f"{name}.txt"

    def deck(attempt):
        if attempt >= len(ATTEMPTS):
            return None
        nodeset = oscillator.bias_nodeset(workspace) if ATTEMPTS[attempt][0] else ""
        return charge_deck(fixture, vctrl, skew, data, nodes=nodes, attempt=attempt, nodeset=nodeset)

    workspace.run_retrying(name, deck)
    stop = FIRST_EDGE - LEAD + PERIOD
    run = read_charge_run(workspace.table(data, stop), fixture, skew, nodes, devices)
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


def first_slope(fixture, charge, currents=None):
    """Expected charge per second of skew from a run at zero skew.

    A negative charge asks for fb later, which lengthens the up pulse, so the up current
    sets the slope; a positive one asks for fb earlier and the dn current sets it. currents
    is (up, dn) at the run's vctrl, and the code's nominal current serves without it."""
    if currents is None:
        return CODES[fixture.code]
    up, dn = (float(value) for value in currents)
    if not (np.isfinite(up) and np.isfinite(dn)) or min(up, dn) <= 0:
        raise MeasurementError(f"pump currents {up:.3g} and {dn:.3g} A cannot set a slope")
    return up if charge < 0 else dn


def zero_charge_skew(workspace, fixture, vctrl, name, max_runs=5, tolerance=0.1e-12, currents=None,
                     stress=((), ())):
    """Skew of fb after ref (s) at which the net charge over a cycle is zero, by secant steps.

    The charge is close to linear in the skew, so a run at zero skew, a run at the skew that
    the pump current predicts and a third that confirms are usually all it takes."""
    if max_runs < 2:
        raise ValueError("the search needs at least two runs")
    runs = [net_charge(workspace, fixture, vctrl, 0.0, f"{name}_0", stress)]
    slope = first_slope(fixture, runs[0].charge, currents)
    next_skew = -runs[0].charge / slope
    for index in range(1, max_runs):
        run = net_charge(workspace, fixture, vctrl, next_skew, f"{name}_{index}", stress)
        runs.append(run)
        if abs(run.charge) <= tolerance * slope:
            return Search(vctrl, run.skew, runs)
        nearest = min(runs[:-1], key=lambda other: abs(other.charge))
        if run.skew == nearest.skew:
            break
        slope = (run.charge - nearest.charge) / (run.skew - nearest.skew)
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


def largest_stress(runs):
    """(volts, device, seconds over the limit) of the run whose device voltage is largest."""
    runs = list(runs)
    if not runs:
        raise MeasurementError("no runs to read the device stress from")
    values = [run.lv_max for run in runs]
    if not np.all(np.isfinite(values)) or min(values) <= 0 or not all(run.lv_device for run in runs):
        raise MeasurementError("a run carries no device stress")
    worst = max(runs, key=lambda run: run.lv_max)
    return worst.lv_max, worst.lv_device, max(run.lv_over for run in runs)


def window_searches(workspace, fixture, currents=None, stress=((), ()), max_runs=5):
    """Zero-charge searches at both ends of the tuning window.

    currents maps each end's vctrl to the (up, dn) currents there, for the searches' first step."""
    low, high = fixture.window()
    jobs = [(low, "charge_low"), (high, "charge_high")]
    return [zero_charge_skew(workspace, fixture, vctrl, name, max_runs,
                             currents=None if currents is None else currents[vctrl], stress=stress)
            for vctrl, name in jobs]


def current_deck(fixture, vctrl_values, path_stem, attempt=0, nodeset=""):
    """The pump with up or dn held on and vctrl forced, swept over vctrl.

    A mismatch sample draws its values device by device in netlist order, so every kit device
    ahead of the pump stands here as in charge_deck: the same bias line, controls, clock
    resistors and detector (its outputs left open). The oscillator's reference load, which the
    charge runs' oscillator replaces, comes after the pump."""
    seeded, _, options = CURRENT_ATTEMPTS[attempt]
    low, high = min(vctrl_values), max(vctrl_values)
    step = 0.01
    on, off = f"{fixture.vdd:.4f}", "0"
    lines = [f".options {options}"] if options else []
    lines += [
        fixture.supplies(),
        fixture.bias(),
        fixture.controls(),
        clock("ref", FIRST_EDGE, fixture.vdd),
        clock("fb", FIRST_EDGE, fixture.vdd),
        "xpfd vddp 0 ref fb open_up open_up_b open_dn open_dn_b pfd",
        f"vup up 0 {off}",
        f"vup_b up_b 0 {on}",
        f"vdn dn 0 {off}",
        f"vdn_b dn_b 0 {on}",
        "xpump vddp 0 iref_pump up up_b dn dn_b icp1 icp0 hold vctrl charge_pump",
        "vforce vctrl 0 0.6",
    ]
    if fixture.vco_load:
        lines.append("xqref_iref_vco0 iref_vco iref_vco iref_vco_e0 0 npn13G2 Nx=1")
        lines.append("xrref_iref_vco0 iref_vco_e0 0 0 rppd w=1u l=7.5u")
    if seeded:
        lines.append(nodeset)
    lines += [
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
    ]
    return "\n".join(lines)


def pump_currents(workspace, fixture, vctrl_values, name="pump_current"):
    """Up and dn currents (A) at each vctrl for the fixture's code, as two arrays."""
    vctrl_values = np.atleast_1d(np.asarray(vctrl_values, dtype=float))
    if vctrl_values.size == 0 or not np.all(np.isfinite(vctrl_values)):
        raise MeasurementError("no vctrl values to measure at")
    stem = f"{name}_code{fixture.code}"

    def deck(attempt):
        if attempt >= len(CURRENT_ATTEMPTS):
            return None
        nodeset = oscillator.bias_nodeset(workspace) if CURRENT_ATTEMPTS[attempt][0] else ""
        return current_deck(fixture, vctrl_values, stem, attempt, nodeset)

    workspace.run_retrying(stem, deck)
    results = []
    for side, sign in (("up", 1.0), ("dn", -1.0)):
        v, (current, reference) = workspace.table(f"{stem}_{side}.txt")
        if np.any(np.abs(reference) < 50e-6):
            raise SimulationError(f"{stem}: the bias cell gave the pump no reference current")
        results.append(sign * np.interp(vctrl_values, v, current))
    return results[0], results[1]


def current_table(workspace, fixture, vctrl_values, codes=tuple(CODES)):
    """{code: (up, dn)} over vctrl_values, one run a code."""
    return {code: pump_currents(workspace, replace(fixture, code=code), vctrl_values) for code in codes}


def largest_mismatch(table):
    """Largest up-dn difference (%) of their mean over the codes and voltages of a current table."""
    differences = []
    for code, (up, dn) in table.items():
        up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
        if up.shape != dn.shape or up.size == 0:
            raise MeasurementError(f"code {code}: up and dn currents differ in count or are missing")
        if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))) or min(up.min(), dn.min()) <= 0:
            raise MeasurementError(f"code {code}: a pump current is not positive")
        differences.append(np.abs(up - dn) / ((up + dn) / 2))
    if not differences:
        raise MeasurementError("no pump currents to compare")
    return float(100 * np.max(np.concatenate(differences)))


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

    def deck(attempt):
        if attempt >= len(ATTEMPTS):
            return None
        nodeset = oscillator.bias_nodeset(workspace) if ATTEMPTS[attempt][0] else ""
        return charge_deck(fixture, vctrl, skew, data, cycles=cycles, attempt=attempt, nodeset=nodeset)

    workspace.run_retrying(name, deck)
    t, columns = workspace.table(data, FIRST_EDGE - LEAD + cycles * PERIOD)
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


def stress_nodes(netlist):
    """(nodes, devices) for the charge runs to save and judge: every lv device of detector and pump."""
    devices = lv_devices(netlist)
    nodes = sorted({node for _, _, group in devices for node in group} - {"0"})
    return nodes, devices
