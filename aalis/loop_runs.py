import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aalis import measure
from aalis.spice import SimulationError, netlist_lines

FREF = 125e6
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PLL = Path(__file__).resolve().parent.parent / "circuits" / "pll.sp"


PROGRAM = 7


def divider_codes(divide):
    """Program and swallow counts for N = 4P + S, with P = 7 and S from 0 to 4 as the counters take."""
    swallow = divide - 4 * PROGRAM
    if not 0 <= swallow <= 4:
        raise SimulationError(f"N = {divide} needs a swallow count of {swallow}; the counters take 0 to 4 with P = 7")
    return PROGRAM, swallow


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def control_lines(levels, vdd):
    """Static register outputs, each through a kit resistor as a driver's output resistance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"vset_{name} {name}_set 0 {vdd * level:.4f}")
        lines.append(f"xrset_{name} {name}_set {name} 0 rppd w=1u l=3.5u")
    return "\n".join(lines)


def reference_loads(net, count):
    """Receivers' npn references on a bias output whose blocks are not in the run."""
    lines = []
    for index in range(count):
        lines.append(f"xqload_{net}_{index} {net} {net} {net}_e{index} 0 npn13G2 Nx=1")
        lines.append(f"xrload_{net}_{index} {net}_e{index} 0 0 rppd w=1u l=7.5u")
    return "\n".join(lines)


def edge_source(name, rises, period, vdd, edge=50e-12):
    """A clock with rising edges at the given instants, each high for half a period, through a kit buffer."""
    rises = sorted(rises)
    if rises and rises[0] <= 0:
        raise SimulationError(f"{name}: a rising edge at {rises[0]:.4g} s, before the run starts")
    if np.any(np.diff(rises) < period / 2 + 2 * edge):
        raise SimulationError(f"{name}: rising edges closer than half a period")
    points = ["0 0"]
    for rise in rises:
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd:.4f}", f"{fall:.6e} {vdd:.4f}", f"{fall + edge:.6e} 0"]
    return "\n".join([
        f"vsrc_{name} {name}_src 0 pwl({' '.join(points)})",
        f"vbuf_{name} {name}_vdd 0 {vdd:.4f}",
        f"xbuf_{name} {name} {name}_src {name}_vdd 0 sg13g2_buf_4",
    ])


def clock_source(name, period, delay, vdd, edge=50e-12):
    """A clock from a pulse source through a kit buffer, as the chip's clock tree would give."""
    high = period / 2 - edge
    return "\n".join([
        f"vsrc_{name} {name}_src 0 pulse(0 {vdd:.4f} {delay:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e})",
        f"vbuf_{name} {name}_vdd 0 {vdd:.4f}",
        f"xbuf_{name} {name} {name}_src {name}_vdd 0 sg13g2_buf_4",
    ])


@dataclass
class Oscillator:
    """Behavioural oscillator and divider: frequency against vtune, fitted to a measured band."""

    voltages: np.ndarray
    frequencies: np.ndarray
    divide: int
    edge: float = 40e-12

    def frequency(self, vtune):
        return float(np.interp(vtune, self.voltages, self.frequencies))

    def lock_voltage(self, fref=FREF):
        target = self.divide * fref
        order = np.argsort(self.frequencies)
        if not self.frequencies.min() <= target <= self.frequencies.max():
            raise SimulationError(f"the band does not reach {target / 1e9:.4f} GHz")
        return float(np.interp(target, self.frequencies[order], self.voltages[order]))

    def gain(self, vtune):
        slopes = np.diff(self.frequencies) / np.diff(self.voltages)
        index = int(np.clip(np.searchsorted(self.voltages, vtune) - 1, 0, slopes.size - 1))
        return float(slopes[index])

    def netlist(self, delay, vdd, fref=FREF):
        # fb phase in reference cycles is fref*t plus the oscillator's excess cycles over N,
        # so the excess integrator holds (f - N*fref) and fb turns it into time
        table = ", ".join(f"{v:.5f}, {f:.6e}" for v, f in zip(self.voltages, self.frequencies))
        sharpness = 1 / (2 * np.pi * fref * self.edge)
        return "\n".join([
            f"bfrequency frequency 0 v = pwl(v(vtune), {table})",
            f"bexcess 0 excess i = 1e-12*(v(frequency) - {self.divide * fref:.6e})",
            "cexcess excess 0 1e-12",
            f"bdivider fb_ideal 0 v = {vdd / 2:.4f}*(1 + tanh({sharpness:.4f}*sin(2*pi*({fref:.6e}*(time - {delay:.6e})"
            f" + v(excess)/{self.divide}))))",
            "xrdivider fb_ideal fb 0 rppd w=1u l=3.5u",
        ])


def settling_deck(oscillator, vdd, vlock, band, phase_step=1e-9, duration=4e-6, start=2e-9, attempt=0,
                  nodeset="", code=1):
    """Transistor detector, pump, filter and bias around the behavioural oscillator and divider.

    The oscillator cell stays in the run with enable low, as the vtune node's capacitance. attempt
    and nodeset (the bias cell's nodes as a .nodeset line) are as for transistor_deck."""
    solver, first_share, seed = attempt_setting(attempt, nodeset)
    controls = {"enable": 1, "vco_enable": 0, "hold": 0, "icp1": bits(code, 2)[0], "icp0": bits(code, 2)[1]}
    controls.update({f"band{3 - index}": bit for index, bit in enumerate(bits(band, 4))})

    # every deck here sets numdgt, because wrdata's default digits print time points a few fs apart
    # at a breakpoint as one instant, and a table whose time repeats cannot be read. The step is held
    # to 100 ps: with 200 ps, four of nine settling decks (tt, ss and ff, first 6 ns) stopped at the
    # first fb edge with timestep too small, and with 100 ps none did
    return "\n".join([
        ".include " + str(STDCELLS),
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        control_lines(controls, vdd),
        "xbias vcc vdd 0 enable bias_ok iref_vco iref_cml iref_output iref_pump bias",
        reference_loads("iref_cml", 3),
        reference_loads("iref_output", 1),
        clock_source("ref", 1 / FREF, start, vdd),
        "xpfd vdd 0 ref fb up up_b dn dn_b pfd",
        "xpump vdd 0 iref_pump up up_b dn dn_b icp1 icp0 hold vctrl charge_pump",
        "xfilter vctrl vtune 0 loop_filter",
        "xmonitor vdd 0 vtune tune_low tune_high tune_monitor",
        "xvco vcc 0 vtune band3 band2 band1 band0 vco_enable iref_vco tank_p tank_n div_p div_n clk_p clk_n vco",
        "xcoil tank_p tank_n vcc coil",
        "xw_vtune vtune 0 cparasitic c=30f",
        "xw_vctrl vctrl 0 cparasitic c=15f",
        "xw_fb fb 0 cparasitic c=20f",
        oscillator.netlist(start + phase_step, vdd),
        f".ic v(excess)=0 v(vctrl)={vlock:.5f} v(vtune)={vlock:.5f}",
        "* the detector's registers make the operating point hard to find without more iterations",
        ".options method=trap itl1=1000 itl2=1000" + (" klu" if solver == "klu" else ""),
        seed,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(ref) v(fb) v(vtune) v(vctrl)",
        f"tran {5e-12 * first_share:.3e} {duration:.6e} 0 100p",
        "wrdata settling.dat v(ref) v(fb) v(vtune) v(vctrl)",
        ".endc",
    ])


def cycle_errors(t, ref, fb, vdd, start=0.0):
    """Phase error at each fb edge (positive: fb late), in seconds."""
    edges, errors = measure.phase_errors(t, ref, fb, vdd / 2, start=start)
    return edges, errors


def settled_error(edges, errors, cycles=32):
    """Mean phase error over the last cycles, and its drift from the cycles before them."""
    if errors.size < 2 * cycles:
        raise measure.MeasurementError(f"{errors.size} cycles, {2 * cycles} needed to judge settling")
    last = float(np.mean(errors[-cycles:]))
    before = float(np.mean(errors[-2 * cycles:-cycles]))
    return last, abs(last - before)


TRANSISTOR_SAVES = ("v(ref) v(fb) v(xpll.tank_p) v(xpll.tank_n) v(vtune) v(xpll.vctrl) v(xpll.xfilter.zero)"
                    " i(vvcc) i(vvdd) i(vvdd_div) v(xpll.up) v(xpll.dn)")

# a start-up run pauses once its fb edge is past this share of vdd, which keeps the edge's 80% point
PAUSE_LEVEL = 0.9


# KLU found the whole loop's operating point at tt, ss and ff where the default sparse solver was
# still stepping gmin after four minutes, and steps the transient about 15% faster. Its operating
# point still fails now and then for one setting and not another, so a run that stops is tried
# again with the next setting: solver, the bias cell's nodes seeded (.nodeset), held (.ic,
# released at the first step) or free, and first step as a share of the maximum step. Seeded
# comes first: since the bias cell holds its ctat follower while the core is off, the held start-up
# run failed at ss and the held settling run at tt, the free start-up run at ss and the free
# settling run at ss, each after a minute or more, and seeded both ran at tt, ss and ff, and
# sooner than held where both ran (short runs of the decks of a CI run, schematic). Held came first
# before that change, because free the start-up run failed at ss and ff and held it ran.
ATTEMPTS = (("klu", "seeded", 1.0), ("klu", "held", 1.0), ("klu", "free", 1.0), ("klu", "seeded", 0.25),
            ("sparse", "seeded", 1.0))


def attempt_setting(attempt, nodeset):
    """Solver, first step share and the line that holds or seeds the bias cell, for one attempt."""
    solver, bias_nodes, first_share = ATTEMPTS[attempt]
    if bias_nodes != "free" and not nodeset.startswith(".nodeset "):
        raise SimulationError(f"attempt {attempt} needs the bias cell's nodes as a .nodeset line")
    seed = {"free": "", "seeded": nodeset, "held": ".ic " + nodeset[len(".nodeset "):]}[bias_nodes]
    return solver, first_share, seed


def oscillator_nets():
    """Nets of the bias cell and the oscillator inside the pll that are not its ports."""
    text = PLL.read_text()
    header = re.search(r"^\.subckt pll (.*(?:\n\+.*)*)", text, re.M).group(1)
    ports = set(header.replace("+", " ").split())
    nets = set()
    for line in text.splitlines():
        if line.startswith(("xbias ", "xvco ")):
            nets.update(line.split()[1:-1])
    return nets - ports - {"vss"}


# the counters' supply ramp, after the operating point; a start-up run may raise it later
COUNTERS_ON = 0.1e-9
COUNTERS_RAMP = 0.5e-9


def transistor_deck(vdd, vlock, band, divide, ref_rises, duration, name, step=1e-12, attempt=0, nodeset="", code=1,
                    pause_after=None, whole="", counters_on=COUNTERS_ON):
    """The whole loop on transistors from preset codes and vtune, with ref rising at ref_rises.

    nodeset (a .nodeset line) holds the bias cell's nodes, named as inside the pll instance, for
    the attempts that seed or hold them. whole, a .nodeset line of the same circuit's operating
    point, seeds every other node it names. With pause_after, the run pauses at the first fb edge
    after that instant, once fb is past 90% of vdd, or else runs to duration."""
    solver, first_share, seed = attempt_setting(attempt, nodeset)
    if whole:
        bias = {entry.split("=")[0] for entry in nodeset.split()[1:]}
        rest = [entry for entry in whole.split()[1:] if entry.split("=")[0] not in bias]
        seed += "\n.nodeset " + " ".join(rest) if rest else ""
    program, swallow = divider_codes(divide)
    controls = {"enable": 1, "hold": 0, "clk_en": 1, "icp1": bits(code, 2)[0], "icp0": bits(code, 2)[1]}
    controls.update({f"band{3 - index}": bit for index, bit in enumerate(bits(band, 4))})
    controls.update({f"p{2 - index}": bit for index, bit in enumerate(bits(program, 3))})
    controls.update({f"s{2 - index}": bit for index, bit in enumerate(bits(swallow, 3))})
    ref = edge_source("ref", ref_rises, 1 / FREF, vdd)
    return "\n".join([
        ".include " + str(STDCELLS),
        ".include " + str(PLL),
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        f"vvdd_div vdd_div 0 pwl(0 0 {counters_on:.4e} 0 {counters_on + COUNTERS_RAMP:.4e} {{vdd}})",
        control_lines(controls, vdd),
        ref,
        "xpll vcc vdd vdd_div 0 enable ref band3 band2 band1 band0 icp1 icp0 hold p2 p1 p0 s2 s1 s0",
        "+ clk_en clk_out bias_ok tune_low tune_high fb vtune pll",
        "vspine spine_vdd 0 {vdd}",
        "xspine spine clk_out spine_vdd 0 sg13g2_buf_8",
        "xw_clk_out clk_out 0 cparasitic c=50f",
        f".ic v(xpll.vctrl)={vlock:.5f} v(vtune)={vlock:.5f}",
        "* the latches and registers make the operating point hard to find without more iterations",
        ".options method=trap itl1=1000 itl2=1000" + (" klu" if solver == "klu" else ""),
        seed,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"save {TRANSISTOR_SAVES}",
        *([f"stop when time gt {pause_after:.6e} when v(fb) gt {PAUSE_LEVEL * vdd:.4f}"]
          if pause_after is not None else []),
        f"tran {step * first_share:.3e} {duration:.6e} 0 {step:.3e}",
        f"wrdata {name}.dat {TRANSISTOR_SAVES}",
        ".endc",
    ])


def paused_at_fb(t, fb, vdd, duration):
    """Check that a run that ends short of duration ended on an fb edge, as its pause asks."""
    if t[-1] >= duration * (1 - 1e-6):
        return
    if fb[-1] < PAUSE_LEVEL * vdd * (1 - 1e-3):
        raise SimulationError(f"the run ends at {t[-1] * 1e9:.3f} ns, short of {duration * 1e9:.3f} ns, "
                              "and not on an fb edge")


def tank_counts(t, tank, fb_edges):
    """Oscillator cycles between consecutive fb rising edges."""
    tank_edges = measure.crossings(t, tank, 0.0, "rise")
    return np.array([np.count_nonzero((tank_edges >= first) & (tank_edges < second))
                     for first, second in zip(fb_edges[:-1], fb_edges[1:])])


def net_charge(t, zero, start, stop, capacitance):
    """Charge the pump left in the filter between two instants, from the voltage on C1's node.

    At an instant just before a pulse the filter is nearly quiet, so C1's node carries the charge
    of the whole filter."""
    if not start < stop:
        raise measure.MeasurementError("the charge window is empty")
    change = np.interp(stop, t, zero) - np.interp(start, t, zero)
    return float(capacitance * change)


def step_corrected(frequency, step, measured_step):
    """Tank frequencies read by a trapezoidal run at measured_step, as a run at step would read them.

    The trapezoidal rule turns a tank at f into one at atan(pi f h) / (pi h) for a step h, which is
    slow by (2 pi f h)^2 / 12 to first order."""
    frequency = np.asarray(frequency, dtype=float)
    if step < 0 or measured_step < 0:
        raise measure.MeasurementError("a time step cannot be negative")
    true = frequency if measured_step == 0 else np.tan(np.pi * frequency * measured_step) / (np.pi * measured_step)
    return true if step == 0 else np.arctan(np.pi * true * step) / (np.pi * step)


class ParkedBands:
    """Each band's frequency at vdd / 2, run the first time band search reads it.

    run(code) gives the frequency in Hz. Band search reads the bands only where hold parks vtune."""

    def __init__(self, run, vdd):
        self.run = run
        self.vdd = vdd
        self.frequency = {}

    def at(self, code, vtune):
        if abs(vtune - self.vdd / 2) > 1e-9:
            raise measure.MeasurementError(f"only vdd / 2 = {self.vdd / 2:g} V is run, not {vtune:g} V")
        if code not in self.frequency:
            self.frequency[code] = float(self.run(code))
        return self.frequency[code]


def reference_delay_deck(vdd, rise, duration, step):
    """The reference source and its kit buffer into the detector's ref input, as in the loop decks."""
    controls = {"fb": 0}
    return "\n".join([
        ".include " + str(STDCELLS),
        edge_source("ref", [rise], 1 / FREF, vdd),
        "vvdd vdd 0 {vdd}",
        control_lines(controls, vdd),
        "xpfd vdd 0 ref fb up up_b dn dn_b pfd",
        "xw_fb fb 0 cparasitic c=20f",
        "xw_up up 0 cparasitic c=8f",
        "xw_up_b up_b 0 cparasitic c=8f",
        "xw_dn dn 0 cparasitic c=8f",
        "xw_dn_b dn_b 0 cparasitic c=8f",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {step:.3e} {duration:.6e} 0 {step:.3e}",
        "wrdata reference_delay.dat v(ref)",
        ".endc",
    ])


def reference_delay(t, ref, vdd, rise):
    """Time from the start of the source's rising edge to the buffered ref crossing vdd / 2."""
    edges = measure.crossings(t, ref, vdd / 2, "rise")
    edges = edges[edges >= rise]
    if edges.size == 0:
        raise measure.MeasurementError(f"ref does not rise after the source edge at {rise:.4g} s")
    return float(edges[0] - rise)


@dataclass
class StartUp:
    """What a start-up run gives the transistor run: its first settled fb edge and the oscillator's
    free-running frequency before it, or the fb edge that came before the oscillator settled."""

    first: float = None
    frequency: float = None
    rise: float = None
    early: float = None


def steady_frequency(t, tank, pump_on, stop, span, tolerance):
    """Tank frequency over span before stop, or None unless both pump sources stay off there and the
    two halves of the span agree within tolerance."""
    start = stop - span
    inside = (t >= start) & (t <= stop)
    if start < t[0] or np.any(pump_on[inside]):
        return None
    middle = stop - span / 2
    try:
        halves = [measure.frequency(t, tank, 0.0, start=start, stop=middle),
                  measure.frequency(t, tank, 0.0, start=middle, stop=stop)]
        whole = measure.frequency(t, tank, 0.0, start=start, stop=stop)
    except measure.MeasurementError:
        return None
    return whole if abs(halves[1] - halves[0]) <= tolerance else None


def read_start_up(t, fb, tank, up, down, vdd, span, tolerance, cleared=(), repeat=20e-12):
    """The first fb edge after which the transistor run can place ref, from a start-up run.

    With ref silent the first fb edge sets dn for good, so only the span before it is quiet; when
    the oscillator has not settled there, the edge is returned as early. cleared holds the early
    edges of the runs before, each met by a clearing ref edge: they must repeat within repeat, and
    the next fb edge is read as the first."""
    half = vdd / 2
    if max(up[0], down[0]) > half:
        raise SimulationError("the detector starts with a pump source on")
    pump_on = (up > half) | (down > half)
    edges = measure.crossings(t, fb, half, "rise")
    if edges.size == 0:
        raise SimulationError(f"no fb edge in {t[-1] * 1e9:.1f} ns")
    for index, early in enumerate(cleared):
        if edges.size <= index or abs(edges[index] - early) > repeat:
            seen = f"{edges[index] * 1e9:.3f} ns" if edges.size > index else "nowhere"
            raise SimulationError(f"early fb edge {index + 1} came at {seen}, not at {early * 1e9:.3f} ns as "
                                  "in the run before")
    edges = edges[len(cleared):]
    if edges.size == 0:
        raise SimulationError("no fb edge after the clearing ref edges")
    first = float(edges[0])
    frequency = steady_frequency(t, tank, pump_on, first, span, tolerance)
    if frequency is None:
        return StartUp(early=first)
    low = measure.crossings(t, fb, 0.2 * vdd, "rise")
    high = measure.crossings(t, fb, 0.8 * vdd, "rise")
    if not (np.any(low < first) and np.any(high > first)):
        raise SimulationError(f"the fb edge at {first * 1e9:.3f} ns is not whole in the run")
    rise = float(high[high > first][0] - low[low < first][-1])
    return StartUp(first=first, frequency=frequency, rise=rise)


# a .nodeset on a node that reaches only kit resistors stops a KLU run before its operating point
# ("the needed element doesn't exist in the matrix"), so the whole-circuit seed names only nodes
# that reach a transistor terminal
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13g2")


def instance(line):
    """(name, nodes, target) of an x line: the target is the last word before the first parameter."""
    words = line.split()
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[0], words[1:end - 1], words[end - 1]


def transistor_nodes(netlists, top):
    """Flattened names of the nodes of the top level's lines that reach a transistor terminal.

    netlists: texts holding the .subckt blocks; top: the top level's text. A name is the chain of
    instance names and the local node, joined by dots, as ngspice prints it."""
    subcircuits, current = {}, None
    for text in netlists:
        for line in netlist_lines(text.lower()):
            words = line.split()
            if not words:
                continue
            if words[0] == ".subckt":
                current = subcircuits[words[1]] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current[1].append(instance(line))
    found = set()

    def walk(instances, names, prefix, depth):
        if depth > 20:
            raise SimulationError("subcircuits nest more than 20 deep")
        for name, nodes, target in instances:
            flat = [names.get(node, prefix + node) if node != "0" else "0" for node in nodes]
            if target in TRANSISTORS:
                found.update(node for node in flat if node != "0")
            elif target in subcircuits:
                ports, inner = subcircuits[target]
                walk(inner, dict(zip(ports, flat)), f"{prefix}{name}.", depth + 1)

    top_instances = [instance(line) for line in netlist_lines(top.lower()) if line.startswith("x")]
    walk(top_instances, {}, "", 0)
    return found


def operating_point(log_text):
    """{node: voltage} of the 'Initial Transient Solution' table of an ngspice log, branches left out."""
    lines = log_text.splitlines()
    start = next((index for index, line in enumerate(lines) if "Initial Transient Solution" in line), None)
    if start is None:
        raise SimulationError("the log holds no initial transient solution")
    voltages = {}
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) != 2 or words[0] in ("Node", "----"):
            if voltages and not line.strip():
                break
            continue
        try:
            value = float(words[1])
        except ValueError:
            continue
        if not words[0].endswith("#branch"):
            voltages[words[0].lower()] = value
    if not voltages:
        raise SimulationError("the initial transient solution lists no node")
    return voltages


def whole_nodeset(log_text, netlists, top):
    """A .nodeset line of a run's operating point on the nodes that reach a transistor, which lets a
    later run of the same circuit start from it in a few iterations."""
    voltages = operating_point(log_text)
    kept = sorted(node for node in transistor_nodes(netlists, top) if node in voltages)
    if not kept:
        raise SimulationError("no node of the operating point reaches a transistor")
    return ".nodeset " + " ".join(f"v({node})={voltages[node]:.6g}" for node in kept)
