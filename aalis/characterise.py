from collections import namedtuple
from dataclasses import dataclass

import numpy as np

from aalis import band_search, loop_model, oscillator, pump
from aalis.loop_runs import reference_loads
from aalis.measure import MeasurementError, crossings
from aalis.spice import SimulationError

DIVIDES = (31, 32)
RESET_CODE = 1
AC_START = 1e4
AC_STOP = 1e10

# bias start-up run: supplies ramped in 100 ns, enable once both have settled
SUPPLY_RAMP = 100e-9
ENABLE_AT = 400e-9
ENABLE_EDGE = 100e-12
BIAS_RUN = 3e-6
# the core's regenerative start at the enable edge stopped a 2 ns trapezoidal run with a step too
# small (ss, held ctat follower), and 0.5 ns ran at tt, ss and ff; gear is the fallback
BIAS_STEP = 0.5e-9
BIAS_ATTEMPTS = ((BIAS_STEP, "trap"), (BIAS_STEP, "gear"))
BIAS_OUTPUTS = ("vco", "cml", "output", "pump")
STARTUP_TOLERANCE = 0.05
SETTLED_TOLERANCE = 0.005
SETTLED_SHARE = 0.2
MIN_CURRENT = 1e-6

Figures = namedtuple("Figures", "bandwidth_min bandwidth_max phase_margin closed_loop_min closed_loop_max worst")
Worst = namedtuple("Worst", "band vtune divide crossover")


def filter_impedance_deck(vtune_values, band=band_search.START_CODE):
    """AC transimpedance of the filter from the pump's output to vtune, with every load vtune has
    in the top level. A bench-only bias tee sets the operating point at each vtune."""
    lines = [
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias vcc vdd 0 vdd bias_ok iref_vco iref_cml iref_output iref_pump bias",
        reference_loads("iref_cml", 3),
        reference_loads("iref_output", 1),
        reference_loads("iref_pump", 1),
        *(f"v{pin} {pin} 0 {{vdd*{bit}}}" for pin, bit in zip(oscillator.BAND_PINS, oscillator.band_bits(band))),
        "xfilter vctrl vtune 0 loop_filter",
        f"xvco vcc 0 vtune {' '.join(oscillator.BAND_PINS)} 0 iref_vco tank_p tank_n div_p div_n clk_p clk_n vco",
        "xcoil tank_p tank_n vcc coil",
        "xmonitor vdd 0 vtune tune_low tune_high tune_monitor",
        "xw_vtune vtune 0 cparasitic c=30f",
        "xw_vctrl vctrl 0 cparasitic c=15f",
        "iprobe 0 vctrl dc 0 ac 1",
        f"vset vset 0 {vtune_values[0]:.4f}",
        "ltee vset vctrl 1e3",
        ".control",
        "set num_threads=1",
    ]
    for index, vtune in enumerate(vtune_values):
        lines += [
            f"alter vset dc = {vtune:.4f}",
            f"ac dec 20 {AC_START:g} {AC_STOP:g}",
            f"wrdata filter_{index}.dat v(vtune)",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def filter_impedances(workspace, vtune_values):
    """{vtune: MeasuredImpedance} from one AC run per vtune value."""
    workspace.run("filter_ac", filter_impedance_deck(vtune_values))
    result = {}
    for index, vtune in enumerate(vtune_values):
        path = workspace.directory / f"filter_{index}.dat"
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 3:
            raise SimulationError(f"{path}: frequency, real and imaginary columns expected, not {data.shape[1]}")
        result[float(vtune)] = loop_model.MeasuredImpedance(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return result


def pump_grid(vtune):
    """The tuning voltages and the middle of every segment between them, where the pump and
    filter are measured."""
    vtune = np.asarray(vtune, dtype=float)
    middles = (vtune[:-1] + vtune[1:]) / 2
    return np.sort(np.concatenate([vtune, middles]))


@dataclass
class LoopParameters:
    """What the loop model takes from the block runs: bands, pump currents by code over vtune
    and the filter impedance at each measured vtune."""

    vdd: float
    tuning: oscillator.Tuning
    c3: np.ndarray
    pump_vtune: np.ndarray
    icp: dict
    impedance: dict

    def __post_init__(self):
        self.pump_vtune = np.asarray(self.pump_vtune, dtype=float)
        if self.pump_vtune.ndim != 1 or self.pump_vtune.size < 2 or np.any(np.diff(self.pump_vtune) <= 0):
            raise MeasurementError("the pump currents need at least two rising tuning voltages")
        if not self.icp:
            raise MeasurementError("the pump current table holds no code")
        for code, sides in self.icp.items():
            for side in sides:
                side = np.asarray(side, dtype=float)
                if side.shape != self.pump_vtune.shape or not np.all(np.isfinite(side)) or np.any(side <= 0):
                    raise MeasurementError(f"pump code {code}: currents must be positive, one a tuning voltage")
        if not self.impedance:
            raise MeasurementError("no filter impedance was measured")

    @property
    def window(self):
        return (oscillator.WINDOW_MARGIN, self.vdd - oscillator.WINDOW_MARGIN)

    def bands(self):
        return band_search.Bands(self.tuning.vtune, self.tuning.frequency)

    def codes(self):
        return sorted(self.icp)

    def pump_current(self, code, vtune):
        """Mean of the up and dn currents of a code at vtune, interpolated in the measured table."""
        if code not in self.icp:
            raise MeasurementError(f"pump code {code} was not measured; the table holds {self.codes()}")
        low, high = self.pump_vtune[0], self.pump_vtune[-1]
        if not low - 1e-9 <= vtune <= high + 1e-9:
            raise MeasurementError(f"{vtune:.3f} V is outside the pump table's {low:.3f} to {high:.3f} V")
        up, down = self.icp[code]
        return float(np.interp(vtune, self.pump_vtune, (np.asarray(up) + np.asarray(down)) / 2))

    def kvco(self, band, vtune):
        """Gain of a band in Hz/V at vtune: each segment's slope at its middle, interpolated between
        middles and held over the end half-segments."""
        vtune_points = self.tuning.vtune
        if not vtune_points[0] - 1e-9 <= vtune <= vtune_points[-1] + 1e-9:
            raise MeasurementError(f"{vtune:.3f} V is outside the tuning table's "
                                   f"{vtune_points[0]:.3f} to {vtune_points[-1]:.3f} V")
        slopes = np.diff(self.tuning.at(band)) / np.diff(vtune_points)
        middles = (vtune_points[:-1] + vtune_points[1:]) / 2
        return float(np.interp(vtune, middles, slopes))

    def total_capacitance(self):
        """Capacitance the filter shows at the lowest measured frequency, C1 + C2 + C3."""
        impedance = self.impedance_near(self.vdd / 2)
        frequency = impedance.span[0]
        return float(1 / (2 * np.pi * frequency * abs(impedance.impedance(frequency))))

    def impedance_near(self, vtune):
        nearest = min(self.impedance, key=lambda point: abs(point - vtune))
        return self.impedance[nearest]

    def loop_for(self, band, vtune, divide, code=RESET_CODE):
        """The loop in one band at one tuning voltage, N and pump code."""
        kvco = self.kvco(band, vtune)
        if kvco <= 0:
            raise MeasurementError(f"band {band} has a gain of {kvco / 1e6:.1f} MHz/V near {vtune:.2f} V")
        return loop_model.Loop(self.pump_current(code, vtune), kvco, divide, self.impedance_near(vtune))

    def loops(self, code=RESET_CODE, divides=DIVIDES):
        """A loop for every band, every segment of its tuning curve and every N, each taken at
        the segment's middle."""
        middles = (self.tuning.vtune[:-1] + self.tuning.vtune[1:]) / 2
        for band in self.tuning.codes:
            for vtune in middles:
                for divide in divides:
                    yield int(band), float(vtune), divide, self.loop_for(band, vtune, divide, code)


def measure(workspace, points=3):
    """Oscillator bands, vtune capacitance, pump currents and filter impedance at this corner.

    Sixteen bands at the window's ends and middle, as the vco bench runs them, keep the tuning runs
    to 48; the loop takes each band's gain on its two segments."""
    window = oscillator.window(workspace.vdd, points)
    tuning = oscillator.tuning_table(workspace, voltages=window, workers=1)
    return measure_rest(workspace, tuning)


def measure_rest(workspace, tuning):
    """The loop's other parameters, on the tuning voltages of a tuning table already run and
    the middles between them."""
    window = tuning.vtune
    grid = pump_grid(window)
    c3 = oscillator.vtune_capacitance(workspace, [window[0], window[-1]])
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, vco_load=True)
    icp = pump.current_table(workspace, fixture, grid)
    impedance = filter_impedances(workspace, grid)
    return LoopParameters(workspace.vdd, tuning, c3, grid, icp, impedance)


def loop_figures(parameters, code=RESET_CODE, divides=DIVIDES):
    """Least and largest bandwidth, least phase margin and the range of the closed-loop -3 dB
    frequency over bands, tuning segments and N at one pump code."""
    bandwidths, margins, closed, where = [], [], [], []
    for band, vtune, divide, loop in parameters.loops(code, divides):
        bandwidths.append(loop_model.crossover(loop))
        margins.append(loop_model.phase_margin(loop))
        closed.append(loop_model.closed_loop_3db(loop))
        where.append((band, vtune, divide))
    if not bandwidths:
        raise MeasurementError("the tuning table gives no loop")
    worst = int(np.argmin(margins))
    return Figures(min(bandwidths), max(bandwidths), margins[worst], min(closed), max(closed),
                   Worst(*where[worst], bandwidths[worst]))


def bias_startup_deck(path, step=BIAS_STEP, method="trap"):
    """The bias cell with its receivers' reference devices and wire loads, supplies ramped in
    100 ns and enable raised once both have settled."""
    edge = ENABLE_AT + ENABLE_EDGE
    senses = " ".join(f"i(vsense_{output})" for output in BIAS_OUTPUTS)
    return "\n".join([
        f"vvcc vcc 0 pwl(0 0 {SUPPLY_RAMP:g} {{vcc}})",
        f"vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})",
        f"venable enable_source 0 pwl(0 0 {ENABLE_AT:g} 0 {edge:g} {{vdd}})",
        "xrenable enable_source enable 0 rppd w=1u l=3.5u",
        "xbias vcc vdd 0 enable bias_ok iref_vco iref_cml iref_output iref_pump bias",
        "* wire loads, about 0.5 mm to each block",
        "xw_vco iref_vco 0 cparasitic c=100f",
        "xw_cml iref_cml 0 cparasitic c=300f",
        "xw_output iref_output 0 cparasitic c=100f",
        "xw_pump iref_pump 0 cparasitic c=100f",
        "xw_ok bias_ok 0 cparasitic c=50f",
        "xw_enable enable 0 cparasitic c=50f",
        "* receivers: an npn and 2 kohm for each hbt block, the pump's nmos diode",
        "vsense_vco iref_vco load_vco 0",
        "xqvco load_vco load_vco emitter_vco 0 npn13G2 Nx=1",
        "xrvco emitter_vco 0 0 rppd w=1u l=7.5u",
        "vsense_output iref_output load_output 0",
        "xqoutput load_output load_output emitter_output 0 npn13G2 Nx=1",
        "xroutput emitter_output 0 0 rppd w=1u l=7.5u",
        "vsense_cml iref_cml load_cml 0",
        *(line for index in range(3) for line in (
            f"xqcml{index} load_cml load_cml emitter_cml{index} 0 npn13G2 Nx=1",
            f"xrcml{index} emitter_cml{index} 0 0 rppd w=1u l=7.5u")),
        "vsense_pump iref_pump load_pump 0",
        "xmpump load_pump load_pump 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u",
        f".options method={method}",
        ".control",
        f"tran {step:g} {ENABLE_AT + BIAS_RUN:g} 0 {step:g}",
        f"wrdata {path} v(enable) v(bias_ok) {senses}",
        ".endc",
    ])


def startup_time(t, enable, bias_ok, currents, vdd):
    """Time from the enable edge until every current has stayed within 5% of its final value and
    bias_ok has stayed high, whichever is later.

    The final value is the last sample, so a current still moving over the last fifth of the run
    fails, as does a run in which bias_ok ends low."""
    t = np.asarray(t, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (enable, bias_ok, *currents)]
    if t.ndim != 1 or t.size < 2 or any(wave.shape != t.shape for wave in waves):
        raise MeasurementError("time and waveforms differ in shape or are too short")
    if not currents:
        raise MeasurementError("no bias currents to judge")
    if not all(np.all(np.isfinite(wave)) for wave in [t, *waves]):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    level = vdd / 2
    edges = crossings(t, enable, level, "rise")
    if edges.size == 0:
        raise MeasurementError("enable never rises")
    start = edges[0]
    after = t >= start
    tail = t >= t[-1] - SETTLED_SHARE * (t[-1] - start)

    latest = start
    for index, current in enumerate(currents):
        current = np.asarray(current, dtype=float)
        final = current[-1]
        if abs(final) < MIN_CURRENT:
            raise MeasurementError(f"bias current {index} ends at {final * 1e6:.3f} uA")
        error = np.abs(current / final - 1)
        if np.any(error[tail] > SETTLED_TOLERANCE):
            raise MeasurementError(f"bias current {index} is still moving at the end of the run")
        outside = np.flatnonzero(after & (error > STARTUP_TOLERANCE))
        if outside.size:
            latest = max(latest, t[min(outside[-1] + 1, t.size - 1)])

    high = np.asarray(bias_ok, dtype=float) > level
    if not high[-1]:
        raise MeasurementError("bias_ok ends low")
    low = np.flatnonzero(after & ~high)
    if low.size:
        latest = max(latest, t[low[-1] + 1])
    return float(latest - start)


def bias_startup(workspace):
    """Start-up time of the bias cell in seconds from its enable edge."""
    data = "bias_startup.dat"

    def deck(attempt):
        if attempt >= len(BIAS_ATTEMPTS):
            return None
        return bias_startup_deck(data, *BIAS_ATTEMPTS[attempt])

    workspace.run_retrying("bias_startup", deck)
    t, columns = workspace.table(data, stop=ENABLE_AT + BIAS_RUN)
    if len(columns) != 2 + len(BIAS_OUTPUTS):
        raise SimulationError(f"the bias start-up run wrote {len(columns)} vectors, not {2 + len(BIAS_OUTPUTS)}")
    enable, bias_ok, *currents = columns
    return startup_time(t, enable, bias_ok, currents, workspace.vdd)
