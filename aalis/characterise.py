from dataclasses import dataclass

import numpy as np

from aalis import band_search, loop_model, oscillator, pump
from aalis.loop_runs import reference_loads
from aalis.measure import MeasurementError
from aalis.spice import SimulationError

DIVIDES = (31, 32)
RESET_CODE = 1
AC_START = 1e4
AC_STOP = 1e10


def filter_impedance_deck(vtune_values, band=4):
    """AC transimpedance of the filter from the pump's output to vtune, with every load vtune has
    in the top level. A bench-only bias tee sets the operating point at each vtune."""
    bits = oscillator.band_bits(band)
    lines = [
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias vcc vdd 0 vdd bias_ok iref_vco iref_cml iref_output iref_pump bias",
        reference_loads("iref_cml", 3),
        reference_loads("iref_output", 1),
        reference_loads("iref_pump", 1),
        *(f"vband{2 - index} band{2 - index} 0 {{vdd*{bit}}}" for index, bit in enumerate(bits)),
        "xfilter vctrl vtune 0 loop_filter",
        "xvco vcc 0 vtune band2 band1 band0 0 iref_vco tank_p tank_n div_p div_n clk_p clk_n vco",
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


@dataclass
class LoopParameters:
    vdd: float
    tuning: oscillator.Tuning
    c3: np.ndarray
    icp: dict
    impedance: dict

    @property
    def window(self):
        return (oscillator.WINDOW_MARGIN, self.vdd - oscillator.WINDOW_MARGIN)

    def bands(self):
        return band_search.Bands(self.tuning.vtune, self.tuning.frequency)

    def pump_current(self, code=RESET_CODE):
        up, down = self.icp[code]
        return float(np.mean(np.concatenate([up, down])))

    def total_capacitance(self):
        """Capacitance the filter shows at the lowest measured frequency, C1 + C2 + C3."""
        impedance = self.impedance_near(self.vdd / 2)
        frequency = impedance.span[0]
        return float(1 / (2 * np.pi * frequency * abs(impedance.impedance(frequency))))

    def impedance_near(self, vtune):
        nearest = min(self.impedance, key=lambda point: abs(point - vtune))
        return self.impedance[nearest]

    def loops(self, code=RESET_CODE, divides=DIVIDES):
        """A loop for every band, every segment of its tuning curve and every N."""
        slopes = oscillator.gains(self.tuning.vtune, self.tuning.frequency)
        middles = (self.tuning.vtune[:-1] + self.tuning.vtune[1:]) / 2
        icp = self.pump_current(code)
        for band, row in zip(self.tuning.codes, slopes):
            for kvco, vtune in zip(row, middles):
                if kvco <= 0:
                    raise MeasurementError(f"band {band} has a gain of {kvco / 1e6:.1f} MHz/V near {vtune:.2f} V")
                for divide in divides:
                    yield band, vtune, divide, loop_model.Loop(icp, kvco, divide, self.impedance_near(vtune))


def measure(workspace, points=5, workers=2):
    """Oscillator bands, vtune capacitance, pump currents and filter impedance at this corner."""
    window = oscillator.window(workspace.vdd, points)
    tuning = oscillator.tuning_table(workspace, voltages=window, workers=workers)
    return measure_rest(workspace, tuning, workers)


def measure_rest(workspace, tuning, workers=2):
    """The loop's other parameters, on the tuning voltages of a tuning table already run."""
    window = tuning.vtune
    c3 = oscillator.vtune_capacitance(workspace, [window[0], window[-1]])
    fixture = pump.Fixture(vdd=workspace.vdd, vcc=workspace.vcc, vco_load=True)
    icp = pump.current_table(workspace, fixture, window, workers=workers)
    impedance = filter_impedances(workspace, [window[0], window[len(window) // 2], window[-1]])
    return LoopParameters(workspace.vdd, tuning, c3, icp, impedance)


def loop_figures(parameters):
    """Bandwidth and phase margin over bands, tuning segments and N at the reset pump code."""
    bandwidths, margins = [], []
    for _band, _vtune, _divide, loop in parameters.loops():
        bandwidths.append(loop_model.crossover(loop))
        margins.append(loop_model.phase_margin(loop))
    return min(bandwidths), max(bandwidths), min(margins)
