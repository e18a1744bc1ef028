import csv
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aalis.measure import MeasurementError, crossings
from aalis.spice import SimulationError, netlist_lines

CODES = 16
BITS = 4
WINDOW_MARGIN = 0.25
SEARCH_COUNT = 32 * 125e6 / 256
MAX_STEP = 4e-12
# a read from 2.25 to 3.75 ns lies within 0.4 MHz of one from 6 to 10 ns (bands 0 and 15 at the window's
# ends, schematic, tt)
SETTLE = 2.25e-9
MEASURE = 1.5e-9
KICK = 0.05
MIN_CYCLES = 4
MIN_AMPLITUDE = 0.05
WORKERS = 1

# every attempt seeds the bias cell's nodes from its own operating point; the later settings are a
# fallback for a run that stops at its first steps, and each moves frequency under 0.1 MHz
ATTEMPTS = ((2e-3, MAX_STEP), (1e-3, MAX_STEP / 2), (3e-3, MAX_STEP / 2), (1e-3, MAX_STEP),
            (2e-3, MAX_STEP / 4), (1e-3, 3 * MAX_STEP / 4))
RETRY_ON = ("timestep too small", "op failed", "simulation(s) aborted")

# wire loads of the top level, in farads
WIRES = {"tank_p": 15e-15, "tank_n": 15e-15, "div_p": 15e-15, "div_n": 15e-15, "clk_p": 15e-15,
         "clk_n": 15e-15, "vtune": 30e-15, "iref_vco": 30e-15, "iref_cml": 45e-15}

BAND_PINS = [f"band{bit}" for bit in reversed(range(BITS))]
PORTS = "vcc vss vtune band3 band2 band1 band0 enable iref_vco tank_p tank_n div_p div_n clk_p clk_n".split()
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "npn13G2": 4, "rppd": 3, "cap_cmim": 2, "cparasitic": 2}

# an extracted netlist writes the kit's model names in lower case
MODELS = {model.lower(): model for model in TERMINALS}


def device_model(words):
    """Index and kit model name of the first word of an instance line that names a kit device."""
    for index, word in enumerate(words[1:], start=1):
        if word.lower() in MODELS:
            return index, MODELS[word.lower()]
    return None, None

# cml input stage standing in for a next block that has no devices yet: a follower into a
# 200 ua sink, as the divide_by_two's clock input, with its own reference device
STAND_IN = """.subckt vco_load vcc vss iref in_p in_n
xqref iref iref eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=1u l=7.5u
xqfp vcc in_p follow_p vss npn13G2 Nx=1
xqfn vcc in_n follow_n vss npn13G2 Nx=1
xqsp follow_p iref esp vss npn13G2 Nx=2
xrsp esp vss vss rppd w=2u l=7.5u
xqsn follow_n iref esn vss npn13G2 Nx=2
xrsn esn vss vss rppd w=2u l=7.5u
xcp follow_p vss cparasitic c=20f
xcn follow_n vss cparasitic c=20f
.ends vco_load"""


def window(vdd, points=5):
    """Tuning voltages from 0.25 V to vdd - 0.25 V; the middle one of an odd count is vdd / 2."""
    if points < 2:
        raise MeasurementError("a tuning window needs at least two points")
    if vdd <= 2 * WINDOW_MARGIN:
        raise MeasurementError(f"vdd of {vdd} V leaves no tuning window")
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, points)


def band_bits(code):
    """(band3, band2, band1, band0) of a band code, band3 the most significant."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in range(CODES):
        raise MeasurementError(f"band code {code!r} is outside 0 to {CODES - 1}")
    return tuple((int(code) >> bit) & 1 for bit in reversed(range(BITS)))


def band_sources(code, vdd):
    """Static band inputs of one code, each from its own source at vdd or 0 V."""
    return [f"v{pin} {pin} 0 dc {bit * vdd:g}" for pin, bit in zip(BAND_PINS, band_bits(code))]


def oscillation(t, v, start):
    """Frequency (Hz) and peak amplitude of the differential tank voltage from start on."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_CYCLES + 1:
        raise MeasurementError(f"{edges.size} rising zero crossings after {start:.3g} s, "
                               f"{MIN_CYCLES + 1} needed: the oscillator is not running")
    inside = t >= start
    amplitude = 0.5 * (v[inside].max() - v[inside].min())
    if amplitude < MIN_AMPLITUDE:
        raise MeasurementError(f"tank amplitude of {amplitude:.3g} V is too small to be an oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0]), amplitude


@dataclass
class Tuning:
    """Frequencies (Hz) of band codes over tuning voltages, with what each run also measured."""

    codes: np.ndarray
    vtune: np.ndarray
    frequency: np.ndarray
    amplitude: np.ndarray
    power: np.ndarray
    div_swing: np.ndarray
    clk_swing: np.ndarray
    lv_voltage: np.ndarray
    vce: np.ndarray
    forced_vce: np.ndarray = None

    def __post_init__(self):
        self.codes = np.asarray(self.codes, dtype=int)
        self.vtune = np.asarray(self.vtune, dtype=float)
        shape = (self.codes.size, self.vtune.size)
        if self.forced_vce is None:
            self.forced_vce = self.vce
        for name in ("frequency", "amplitude", "power", "div_swing", "clk_swing", "lv_voltage", "vce", "forced_vce"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != shape:
                raise MeasurementError(f"{name} has shape {value.shape}, not {shape}")
            if not np.all(np.isfinite(value)):
                raise MeasurementError(f"{name} holds a value that is not finite")
            setattr(self, name, value)
        if self.codes.size == 0 or np.any(np.diff(self.codes) <= 0):
            raise MeasurementError("band codes must rise")
        if self.vtune.size < 2 or np.any(np.diff(self.vtune) <= 0):
            raise MeasurementError("tuning voltages must rise, at least two of them")
        if np.any(self.frequency <= 0):
            raise MeasurementError("frequencies must be positive")

    def at(self, code):
        return self.frequency[list(self.codes).index(code)]


def _bands(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 2 or frequency.shape[0] < 2 or frequency.shape[1] < 2:
        raise MeasurementError(f"a tuning table needs two bands at two voltages at least, not {frequency.shape}")
    if not np.all(np.isfinite(frequency)):
        raise MeasurementError("the tuning table holds a value that is not finite")
    return frequency


def overlaps(frequency):
    """Shared frequency range of each pair of adjacent bands (rows), negative for a gap."""
    frequency = _bands(frequency)
    low, high = frequency.min(axis=1), frequency.max(axis=1)
    return np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])


def gains(vtune, frequency):
    """Slope of each band between adjacent tuning voltages, in Hz/V."""
    frequency = _bands(frequency)
    vtune = np.asarray(vtune, dtype=float)
    if vtune.shape != frequency.shape[1:] or np.any(np.diff(vtune) <= 0):
        raise MeasurementError("tuning voltages must rise and match the table's columns")
    return np.diff(frequency, axis=1) / np.diff(vtune)


def steps(frequency):
    """Frequency of each band less that of the next slower band, at every voltage."""
    frequency = _bands(frequency)
    return frequency[:-1] - frequency[1:]


def reach_margins(vtune, frequency, vdd, count=SEARCH_COUNT):
    """Each band's reach from vdd / 2 to either window edge, less half its larger step and one count.

    Band search parks vtune at vdd / 2 and keeps a band within half a step plus one count of
    the target, which the loop must then reach inside the window."""
    frequency = _bands(frequency)
    vtune = np.asarray(vtune, dtype=float)
    middle = np.flatnonzero(np.isclose(vtune, vdd / 2, atol=1e-6))
    if middle.size != 1 or middle[0] in (0, vtune.size - 1):
        raise MeasurementError(f"the tuning voltages need vdd / 2 = {vdd / 2:g} V inside the window")
    middle = middle[0]
    park = frequency[:, middle]
    reach = np.minimum(park - frequency[:, 0], frequency[:, -1] - park)
    step = np.abs(np.diff(park))
    larger = np.maximum(np.append(step, 0.0), np.insert(step, 0, 0.0))
    return reach - (larger / 2 + count)


def summary(tuning, vdd, rails):
    """Figures of a tuning table and of the fastest band's runs at the rails (vtune = 0 and vdd)."""
    frequency = tuning.frequency
    slope = gains(tuning.vtune, frequency)
    step = steps(frequency)
    runs = (tuning, rails)
    return {
        "f_low_ghz": frequency.min() / 1e9,
        "f_high_ghz": frequency.max() / 1e9,
        "overlap_mhz": overlaps(frequency).min() / 1e6,
        "f_max_ghz": max(frequency.max(), rails.frequency.max()) / 1e9,
        "kvco_min_mhz_per_v": slope.min() / 1e6,
        "kvco_max_mhz_per_v": slope.max() / 1e6,
        "band_step_min_mhz": step.min() / 1e6,
        "band_step_max_mhz": step.max() / 1e6,
        "reach_margin_mhz": reach_margins(tuning.vtune, frequency, vdd).min() / 1e6,
        "vco_power_mw": tuning.power.max() * 1e3,
        "tank_amplitude_min_v": tuning.amplitude.min(),
        "tank_amplitude_max_v": tuning.amplitude.max(),
        "div_swing_min_v": min(run.div_swing.min() for run in runs),
        "div_swing_max_v": max(run.div_swing.max() for run in runs),
        "clk_swing_min_v": min(run.clk_swing.min() for run in runs),
        "clk_swing_max_v": max(run.clk_swing.max() for run in runs),
        "lv_max_v": max(run.lv_voltage.max() for run in runs),
        "npn_vce_max_v": max(run.vce.max() for run in runs),
        "npn_forced_vce_max_v": max(run.forced_vce.max() for run in runs),
    }


def write_table(path, tuning, note=""):
    """The tuning table as vtune_v and band_N_ghz columns, the form band search reads."""
    if list(tuning.codes) != list(range(CODES)):
        raise MeasurementError(f"a tuning table file holds all {CODES} bands")
    with open(path, "w", newline="") as handle:
        if note:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(["vtune_v"] + [f"band_{code}_ghz" for code in tuning.codes])
        for column, vtune in enumerate(tuning.vtune):
            writer.writerow([f"{vtune:.4f}"] + [f"{value / 1e9:.5f}" for value in tuning.frequency[:, column]])


def read_table(path):
    """(vtune, frequency in Hz by band code, first comment) from a file that write_table wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    expected = ["vtune_v"] + [f"band_{code}_ghz" for code in range(CODES)]
    if not rows or [name.strip() for name in rows[0]] != expected:
        raise MeasurementError(f"{path}: the header must be {','.join(expected)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(expected):
        raise MeasurementError(f"{path}: needs two rows at least, each of {len(expected)} values")
    vtune, frequency = table[:, 0], 1e9 * table[:, 1:].T
    _bands(frequency)
    if np.any(np.diff(vtune) <= 0) or np.any(frequency <= 0):
        raise MeasurementError(f"{path}: voltages must rise and frequencies be positive")
    return vtune, frequency, notes[0] if notes else ""


def plot(path, vtune, frequency, title, targets=(3.85e9, 4.03e9)):
    """Tuning curves of every band, with the coverage targets as dashed lines."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = _bands(frequency)
    figure, axes = pyplot.subplots(figsize=(7, 4.8))
    for code, curve in enumerate(frequency):
        axes.plot(vtune, curve / 1e9, marker="o", markersize=3, label=f"band {code}")
    for target in targets:
        axes.axhline(target / 1e9, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def subckt_devices(text, name):
    """(instance, model, nodes) of every kit device in subcircuit name, continuation lines joined."""
    lines = netlist_lines(text)
    inside, ports, devices = False, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
            continue
        if inside and head == ".ends":
            break
        if inside and head.startswith("x"):
            index, model = device_model(words)
            if model is None:
                raise SimulationError(f"{name}: {words[0]} is not a kit device")
            nodes = words[1:index]
            if len(nodes) != TERMINALS[model]:
                raise SimulationError(f"{name}: {words[0]} has {len(nodes)} terminals, {model} has {TERMINALS[model]}")
            devices.append((words[0], model, nodes))
    if ports is None:
        raise SimulationError(f"subcircuit {name} is missing")
    if not devices:
        raise SimulationError(f"subcircuit {name} holds no devices")
    return ports, devices


def stress_nodes(text, instance="xvco", name="vco", connections=None):
    """Nodes of the lv MOS and npn devices of a subcircuit as the bench names them."""
    ports, devices = subckt_devices(text, name)
    connections = connections or dict(zip(ports, ports))

    def outside(node):
        if node in ("0", "gnd"):
            return "0"
        return connections[node] if node in ports else f"{instance}.{node}"

    mos, npn = [], []
    for device, model, nodes in devices:
        mapped = [outside(node) for node in nodes]
        if model.startswith("sg13_lv"):
            mos.append((device, mapped))
        elif model == "npn13G2":
            npn.append((device, mapped))
    return mos, npn


def stress(columns, mos, npn):
    """Largest voltage between two terminals of any lv MOS, and largest npn collector-emitter voltage.

    columns maps a node name to its waveform; each result comes with the device that sets it."""
    def wave(node):
        if node == "0":
            return 0.0
        if node not in columns:
            raise MeasurementError(f"node {node} was not saved")
        return columns[node]

    lv, lv_device = 0.0, ""
    for device, nodes in mos:
        for first in range(4):
            for second in range(first + 1, 4):
                value = float(np.max(np.abs(np.asarray(wave(nodes[first]) - wave(nodes[second])))))
                if value > lv:
                    lv, lv_device = value, device
    vce, vce_device = -np.inf, ""
    for device, (collector, _base, emitter, _bulk) in npn:
        value = float(np.max(np.asarray(wave(collector) - wave(emitter))))
        if value > vce:
            vce, vce_device = value, device
    return lv, lv_device, vce, vce_device


def _loads(netlist_text, use_blocks):
    if use_blocks is None:
        return ["* the other two shares of iref_cml",
                "xqhalf iref_cml iref_cml ehalf vss npn13G2 Nx=1",
                "xrhalf ehalf vss vss rppd w=1u l=7.5u",
                "xqprescaler iref_cml iref_cml eprescaler vss npn13G2 Nx=1",
                "xrprescaler eprescaler vss vss rppd w=1u l=7.5u"]
    if not use_blocks:
        return [STAND_IN,
                "xdiv_load vcc vss iref_cml div_p div_n vco_load",
                "xclk_load vcc vss iref_cml clk_p clk_n vco_load"]
    for block in ("prescaler", "divide_by_two"):
        subckt_devices(netlist_text, block)
    return ["* prescaler held at divide by 5",
            "vmc_high mc_high 0 dc {vcc}",
            "vmc_low mc_low 0 dc {vcc - 0.3}",
            "xrmc_p mc_high mc_p vss rppd w=2u l=2.2u",
            "xrmc_n mc_low mc_n vss rppd w=2u l=2.2u",
            "xprescaler vcc vss iref_cml div_p div_n mc_p mc_n pre_p pre_n prescaler",
            "xw_pre_p pre_p vss cparasitic c=8f",
            "xw_pre_n pre_n vss cparasitic c=8f",
            "xhalf vcc vss iref_cml clk_p clk_n half_p half_n divide_by_two",
            "xw_half_p half_p vss cparasitic c=10f",
            "xw_half_n half_n vss cparasitic c=10f"]


def supplies(vcc_step=0.0, vdd_step=0.0):
    """Supplies, enable, the bias cell and reference devices for the currents this bench does not use."""
    vcc = f"{{vcc{vcc_step:+g}}}" if vcc_step else "{vcc}"
    vdd = f"{{vdd{vdd_step:+g}}}" if vdd_step else "{vdd}"
    return [
        f"vcc vcc 0 dc {vcc}",
        f"vdd vdd 0 dc {vdd}",
        "vss vss 0 dc 0",
        f"ven enable 0 dc {vdd}",
        "xbias vcc vdd vss enable bias_ok iref_vco iref_cml iref_output iref_pump bias",
        "xqout iref_output iref_output eout vss npn13G2 Nx=1",
        "xrout eout vss vss rppd w=1u l=7.5u",
        "xqpump iref_pump iref_pump epump vss npn13G2 Nx=1",
        "xrpump epump vss vss rppd w=1u l=7.5u",
        "xqquarter iref_cml iref_cml equarter vss npn13G2 Nx=1",
        "xrquarter equarter vss vss rppd w=1u l=7.5u",
    ]


BIAS = supplies()


@dataclass(frozen=True)
class Point:
    """One oscillator run: band code and vtune, with capacitance added on each tank node (F) and
    supply steps (V) from the corner's values."""

    code: int
    vtune: float
    margin: float = 0.0
    vcc_step: float = 0.0
    vdd_step: float = 0.0

    @property
    def name(self):
        name = f"vco_band{self.code}_{self.vtune * 1000:04.0f}mv"
        if self.margin:
            name += f"_{self.margin * 1e15:+.0f}ff".replace("+", "plus").replace("-", "minus")
        for supply, step in (("vcc", self.vcc_step), ("vdd", self.vdd_step)):
            if step:
                name += f"_{supply}{step * 1000:+.0f}mv".replace("+", "plus").replace("-", "minus")
        return name


def as_point(job):
    return job if isinstance(job, Point) else Point(*job)


_NODESETS = {}
_BENCH_POINTS = {}
_NODESET_LOCK = threading.Lock()


def bias_nodeset(workspace):
    """A .nodeset line from the bias cell's own operating point at this corner, found once a run folder.

    The whole bench's operating point does not converge from scratch with the bias cell's
    start-up leg in it, so its nodes are seeded from a run of the bias cell on reference loads."""
    with _NODESET_LOCK:
        if workspace.directory not in _NODESETS:
            _NODESETS[workspace.directory] = _bias_operating_point(workspace)
        return _NODESETS[workspace.directory]


def _bias_operating_point(workspace):
    lines = BIAS + [
        "xqvco iref_vco iref_vco evco vss npn13G2 Nx=1",
        "xrvco evco vss vss rppd w=1u l=7.5u",
        "xqcml iref_cml iref_cml ecml vss npn13G2 Nx=2",
        "xrcml ecml vss vss rppd w=2u l=7.5u",
        ".control", "op", "print all", ".endc",
    ]
    figures = workspace.run("vco_bias_op", "\n".join(lines))
    seeds = {name: value for name, value in figures.items() if name.startswith("xbias.") and name.count(".") == 1}
    if not seeds:
        raise SimulationError("the bias cell's operating point printed no nodes")
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(seeds.items()))


def bench_nodeset(workspace):
    """A .nodeset line of every node of the whole bench's operating point at the middle code and
    vdd / 2, found once a run folder from the bias cell's own seed.

    With only the bias cell seeded, one point in about sixty (vdd 50 mV low at tt) found no operating
    point, stuck in the prescaler's latches, and needed a second attempt."""
    seeds = bench_operating_point(workspace, CODES // 2, workspace.vdd / 2)
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(seeds.items()))


def bench_operating_point(workspace, code, vtune):
    """Node voltages of the whole bench's operating point at one code and vtune, found once a run
    folder from the bias cell's own seed; the tank and the nodes that a source drives are left out."""
    key = (workspace.directory, code, round(vtune, 6))
    with _NODESET_LOCK:
        if key in _BENCH_POINTS:
            return _BENCH_POINTS[key]
    lines = fixture(workspace, code, vtune, True, nodeset=bias_nodeset(workspace))
    lines += [".options klu", ".control", "op", "print all", ".endc"]
    name = "vco_bench_op" if (code, vtune) == (CODES // 2, workspace.vdd / 2) else f"vco_bench_op_band{code}"
    figures = workspace.run(name, "\n".join(lines))
    driven = {line.split()[1] for line in lines if line.startswith("v")} | {"tank_p", "tank_n"}
    seeds = {name: value for name, value in figures.items()
             if "#" not in name and name not in driven
             and (name.count(".") == 0 or name.count(".") == 1 and name.startswith("x"))}
    if not any(name.startswith("xvco.") for name in seeds):
        raise SimulationError("the bench's operating point printed no oscillator nodes")
    with _NODESET_LOCK:
        _BENCH_POINTS[key] = seeds
    return seeds


def fixture(workspace, code, vtune, use_blocks, source="dc", nodeset="", margin=0.0, vcc_step=0.0, vdd_step=0.0):
    """Bias cell, oscillator, coil, next stages and wire loads around one band code and vtune."""
    netlist_text = Path(workspace.netlist).read_text()
    vcc = f"{{vcc{vcc_step:+g}}}" if vcc_step else "{vcc}"
    lines = supplies(vcc_step, vdd_step) + [f"vvco vcc_vco 0 dc {vcc}"] + band_sources(code, workspace.vdd + vdd_step)
    if source == "dc":
        lines += [f"vtune_source tune 0 dc {vtune:g}",
                  "* the filter's 2 kohm r3",
                  "xrtune tune vtune vss rppd w=1u l=7.5u"]
    else:
        lines += [f"vtune_source vtune 0 dc {vtune:g} ac 1"]
    parameter = f" tank_margin={margin * 1e15:g}f" if margin else ""
    lines += [f"xvco vcc_vco vss vtune {' '.join(BAND_PINS)} enable iref_vco tank_p tank_n div_p div_n clk_p clk_n "
              f"vco{parameter}",
              "xcoil tank_p tank_n vcc_vco coil"]
    lines += _loads(netlist_text, use_blocks)
    for node, value in WIRES.items():
        if source != "dc" and node == "vtune":
            continue
        lines.append(f"xw_{node} {node} vss cparasitic c={value * 1e15:g}f")
    if nodeset:
        lines.append(nodeset)
    return lines


def point_body(workspace, point, use_blocks, nodes=(), nodeset="", attempt=0):
    lines = fixture(workspace, point.code, point.vtune, use_blocks, nodeset=nodeset, margin=point.margin,
                    vcc_step=point.vcc_step, vdd_step=point.vdd_step)
    stop = SETTLE + MEASURE
    saved = ["v(tank_p)-v(tank_n)", "i(vvco)", "v(div_p)", "v(clk_p)"] + [f"v({node})" for node in nodes]
    reltol, first_step = ATTEMPTS[attempt]
    kick = f"{{vcc{point.vcc_step:+g}+{KICK:g}}}", f"{{vcc{point.vcc_step:+g}-{KICK:g}}}"

    # klu takes about 40% less cpu a point than the default solver, with the same waveform
    lines += [
        f".ic v(tank_p)={kick[0]} v(tank_n)={kick[1]}",
        f".options method=trap klu reltol={reltol:g}",
        ".control",
        f"tran {first_step:g} {stop:g} 0 {MAX_STEP:g}",
        f"wrdata {point.name}.dat " + " ".join(saved),
        ".endc",
    ]
    return "\n".join(lines)


def forced(npn, instance="xvco"):
    """The npn devices whose emitter current a bias line sets (tails, sinks and the tap current's copy)."""
    lines = {f"{instance}.base", "iref_vco"}
    return [(device, nodes) for device, nodes in npn if nodes[1] in lines and nodes[0] != nodes[1]]


def measure_point(workspace, name, vcc, mos, npn, nodes):
    t, columns = workspace.table(f"{name}.dat", stop=SETTLE + MEASURE)
    tank, current, div, clk = columns[:4]
    frequency, amplitude = oscillation(t, tank, SETTLE)
    inside = t >= SETTLE
    waves = {node: column[inside] for node, column in zip(nodes, columns[4:])}
    lv, _, vce, _ = stress(waves, mos, npn)
    forced_vce = stress(waves, [], forced(npn))[2]
    power = -vcc * float(np.mean(current[inside]))
    if power <= 0:
        raise MeasurementError(f"{name}: the oscillator draws no current")
    return dict(frequency=frequency, amplitude=amplitude, power=power,
                div_swing=float(np.ptp(div[inside])), clk_swing=float(np.ptp(clk[inside])),
                lv_voltage=lv, vce=vce, forced_vce=forced_vce)


RETRIED = {}


def run_points(workspace, jobs, use_blocks=True, workers=WORKERS):
    """Measured figures of each Point (or (band code, vtune) pair), one oscillator run a point.

    Every point starts from the bias cell's seeded operating point; the other settings of
    ATTEMPTS are a fallback, and each point that needed one is counted in RETRIED."""
    points = [as_point(job) for job in jobs]
    text = Path(workspace.netlist).read_text()
    connections = {port: port for port in PORTS}
    connections["vcc"] = "vcc_vco"
    mos, npn = stress_nodes(text, "xvco", "vco", connections)
    nodes = sorted({node for _, group in mos + npn for node in group} - {"0"})
    nodeset = bench_nodeset(workspace)

    def attempt(point):
        def deck(index):
            if index >= len(ATTEMPTS):
                return None
            return point_body(workspace, point, use_blocks, nodes, nodeset, index)
        _, used = workspace.run_retrying(point.name, deck, RETRY_ON)
        if used:
            RETRIED[point.name] = used

    # the first run alone, so a deck that cannot run fails before the rest are spent
    attempt(points[0])
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for future in [pool.submit(attempt, point) for point in points[1:]]:
            future.result()
    return [measure_point(workspace, point.name, workspace.vcc + point.vcc_step, mos, npn, nodes)
            for point in points]


def tuning_table(workspace, codes=range(CODES), voltages=None, use_blocks=True, workers=WORKERS, margin=0.0):
    """Run each band code at each tuning voltage (default the window's five) and collect a Tuning."""
    codes = list(codes)
    voltages = window(workspace.vdd) if voltages is None else np.asarray(voltages, dtype=float)
    jobs = [Point(code, float(vtune), margin) for code in codes for vtune in voltages]
    results = run_points(workspace, jobs, use_blocks, workers)
    shape = (len(codes), len(voltages))
    pick = {key: np.array([result[key] for result in results]).reshape(shape) for key in results[0]}
    return Tuning(codes=codes, vtune=voltages, **pick)


def rail_frequencies(workspace, code=0, use_blocks=True, workers=WORKERS):
    """A Tuning of one band at vtune = 0 and vtune = vdd, where acquisition can drive it."""
    return tuning_table(workspace, [code], [0.0, workspace.vdd], use_blocks, workers)


def vtune_capacitance(workspace, voltages, frequency=1e6):
    """Small-signal capacitance (F) into the oscillator's vtune pin, wire excluded, from an AC run.

    The buffers' loads play no part here and are left out, because with them in the operating
    point does not converge without the transient's initial conditions."""
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or voltages.size == 0:
        raise MeasurementError("give at least one tuning voltage")
    lines = fixture(workspace, 0, float(voltages[0]), None, source="ac", nodeset=bias_nodeset(workspace))
    lines.append(".control")
    for index, vtune in enumerate(voltages):
        lines += [
            f"alter vtune_source dc = {vtune:g}",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let vtune_capacitance_{index} = imag(-i(vtune_source)) / (2 * pi * {frequency:g})",
            f"print vtune_capacitance_{index}",
        ]
    lines.append(".endc")
    figures = workspace.run("vco_vtune_ac", "\n".join(lines))
    values = []
    for index in range(voltages.size):
        key = f"vtune_capacitance_{index}"
        if key not in figures:
            raise SimulationError(f"the AC run printed no {key}")
        values.append(figures[key])
    values = np.array(values)
    if np.any(values <= 0):
        raise MeasurementError(f"vtune capacitance is not positive: {values}")
    return values
