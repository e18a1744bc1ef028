import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import linalg

from aalis import band_search, loop_model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
TOP = "controller"

FREF = band_search.FREF
PERIOD = 1 / FREF
WINDOW_MARGIN = 0.25
PUMP_CURRENTS = (180e-6, 195e-6, 210e-6, 225e-6)
RESET_PUMP_CODE = 1

# circuits/loop_filter.sp, with the varactor node in the middle of its 0.6 to 1.2 pF
FILTER = loop_model.Filter(c1=45e-12, r=11e3, c2=0.5e-12, r3=2e3, c3=0.9e-12)

# the pump's hold divider, two 3 kOhm rppd legs to the rails
HOLD_RESISTANCE = 1.5e3

TABLES = {"tt": ("bands_tt.csv", 1.2), "ss": ("bands_ss.csv", 1.14), "ff": ("bands_ff.csv", 1.26)}
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class BenchError(RuntimeError):
    pass


def read_table(corner):
    name, vdd = TABLES[corner]
    return band_search.Bands.read(CASES / name), vdd


def frequency_at(bands, code, vtune, vdd):
    """Band frequency with the end segments carried on to the rails."""
    vtune = min(max(vtune, 0.0), vdd)
    grid = bands.vtune
    curve = bands.frequency[code]
    if vtune < grid[0]:
        slope = (curve[1] - curve[0]) / (grid[1] - grid[0])
        return float(curve[0] + slope * (vtune - grid[0]))
    if vtune > grid[-1]:
        slope = (curve[-1] - curve[-2]) / (grid[-1] - grid[-2])
        return float(curve[-1] + slope * (vtune - grid[-1]))
    return float(np.interp(vtune, grid, curve))


def kvco_at(bands, code, vtune):
    grid = bands.vtune
    slopes = np.diff(bands.frequency[code]) / np.diff(grid)
    index = int(np.clip(np.searchsorted(grid, vtune) - 1, 0, slopes.size - 1))
    return float(slopes[index])


def loop_for(bands, divide, icp=PUMP_CURRENTS[RESET_PUMP_CODE], loop_filter=FILTER):
    """The model's loop at a band and tuning voltage, for aalis.cold_start."""
    def loop(code, vtune):
        return loop_model.Loop(icp, kvco_at(bands, code, vtune), divide, loop_filter)
    return loop


class Plant:
    """Oscillator, divider, detector, pump, filter and tuning monitor around the controller,
    stepped one reference cycle at a time. The pump current flows over each detector pulse
    and the filter is integrated exactly between edges."""

    def __init__(self, bands, vdd, loop_filter=FILTER, pump_currents=PUMP_CURRENTS, fref=FREF):
        self.bands = bands
        self.vdd = vdd
        self.filter = loop_filter
        self.pump_currents = pump_currents
        self.period = 1 / fref
        self.state = np.zeros(3)
        self.detector = 0
        self.fb_phase = 0.0
        self.vtune_mean = 0.0
        self.forced_fb = None
        self.fb_frequency = 0.0
        self._cache = {}

    @property
    def vtune(self):
        return float(self.state[2])

    @property
    def tune_low(self):
        return self.vtune < WINDOW_MARGIN

    @property
    def tune_high(self):
        return self.vtune > self.vdd - WINDOW_MARGIN

    def _modes(self, hold):
        if hold not in self._cache:
            # states v(c1), vctrl and vtune; an RC network, so the modes are real
            f = self.filter
            g_zero = 1 / f.r
            g_third = 1 / f.r3
            g_hold = 1 / HOLD_RESISTANCE if hold else 0.0
            a = np.array([
                [-g_zero / f.c1, g_zero / f.c1, 0.0],
                [g_zero / f.c2, -(g_zero + g_third + g_hold) / f.c2, g_third / f.c2],
                [0.0, g_third / f.c3, -g_third / f.c3],
            ])
            rates, vectors = np.linalg.eig(a)
            if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates)):
                raise BenchError("the filter has complex modes")
            vectors = vectors.real
            self._cache[hold] = (rates.real, vectors, np.linalg.inv(vectors), g_hold * self.vdd / 2 / f.c2)
        return self._cache[hold]

    def _advance(self, state, current, hold, duration):
        """State after duration at a constant pump current, and the integral of vtune over it."""
        rates, vectors, inverse, hold_source = self._modes(hold)
        drive = np.array([0.0, current / self.filter.c2 + hold_source, 0.0])
        x = rates * duration
        small = np.abs(x) < 1e-8
        safe = np.where(small, 1.0, rates)
        growth = np.exp(x)
        first = np.where(small, duration, np.expm1(x) / safe)
        second = np.where(small, duration ** 2 / 2, (np.expm1(x) - x) / safe ** 2)
        modal = inverse @ state
        modal_drive = inverse @ drive
        new = vectors @ (growth * modal + first * modal_drive)
        integral = vectors[2] @ (first * modal + second * modal_drive)
        return new, float(integral)

    def _run_cycle(self, edges, hold, icp_code):
        """Detector and filter over one cycle from the ref edge at 0; returns the new state,
        the detector state and the mean vtune."""
        current = self.pump_currents[icp_code]
        state = self.state
        detector = min(self.detector + 1, 1)
        events = list(edges) + [self.period]
        start = 0.0
        area = 0.0
        for index, time in enumerate(events):
            if time > start:
                drive = 0.0 if hold else current * detector
                state, integral = self._advance(state, drive, hold, time - start)
                state = np.clip(state, 0.0, self.vdd)
                area += integral
                start = time
            if index < len(edges):
                detector = max(detector - 1, -1)
        return state, detector, area / self.period

    def _edges(self, frequency):
        """fb rising edges in this cycle for an fb frequency, and the phase at its end."""
        if frequency <= 0:
            return [], self.fb_phase
        edges = []
        cycle = 1.0 - self.fb_phase
        while cycle / frequency < self.period:
            edges.append(cycle / frequency)
            cycle += 1.0
        return edges, (self.fb_phase + frequency * self.period) % 1.0

    def release_phase(self):
        """Phase error that the detector sees from this ref edge on, in seconds (positive: fb late),
        with the fb frequency of the last cycle."""
        if self.fb_frequency <= 0:
            return 0.0
        following = (1.0 - self.fb_phase) / self.fb_frequency
        if self.detector < 0:
            return following - 1 / self.fb_frequency
        if self.detector > 0:
            return following + self.period
        return following

    def step(self, band, hold, running, divide, icp_code=RESET_PUMP_CODE):
        """One reference cycle from a ref rising edge; returns the fb rising edges in it,
        in seconds after that edge."""
        if self.forced_fb is not None:
            frequency = self.forced_fb
            edges, phase = self._edges(frequency)
            self.state, self.detector, self.vtune_mean = self._run_cycle(edges, hold, icp_code)
        elif not running:
            frequency = 0.0
            edges, phase = [], self.fb_phase
            self.state, self.detector, self.vtune_mean = self._run_cycle(edges, hold, icp_code)
        else:
            # the cycle's frequency follows its own mean vtune, found in two passes
            mean = self.vtune_mean
            for _ in range(2):
                frequency = frequency_at(self.bands, band, mean, self.vdd) / divide
                edges, phase = self._edges(frequency)
                result = self._run_cycle(edges, hold, icp_code)
                mean = result[2]
            self.state, self.detector, self.vtune_mean = result
        self.fb_frequency = frequency
        self.fb_phase = phase
        return edges


# synthesis

def synthesis_script(sources, top, liberty, stat_json):
    files = " ".join(str(source) for source in sources)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {files}",
        f"hierarchy -check -top {top}",
        "proc",
        # read_slang turns an incomplete always_comb into a mux around its own output, which check finds as a loop
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr",
        "check -assert",
        f"synth -flatten -top {top}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "select -assert-none t:$_DLATCH_* t:$_DLATCHSR_* t:sg13g2_dl*",
        "check -assert",
        f"tee -q -o {stat_json} stat -json -liberty {liberty}",
        "",
    ])


def synthesise(directory, sources=None, top=TOP):
    """Cell count of the design mapped to the kit's standard cells; BenchError on a latch,
    a logic loop or any error."""
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    sources = sorted(RTL.glob("*.sv")) if sources is None else list(sources)
    if not sources:
        raise BenchError("no SystemVerilog sources")
    directory.mkdir(parents=True, exist_ok=True)
    stat_json = directory / "stat.json"
    stat_json.unlink(missing_ok=True)
    script = directory / "synthesis.ys"
    script.write_text(synthesis_script(sources, top, liberty, stat_json))
    log = directory / "synthesis.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True)
    if result.returncode != 0:
        reason = _yosys_problem(log.read_text(errors="replace") if log.is_file() else result.stderr)
        raise BenchError(f"synthesis failed: {reason} (see {log})")
    return cell_count(stat_json, top)


def _yosys_problem(text):
    for line in text.splitlines():
        if line.startswith("ERROR") or "logic loop" in line:
            return line.strip()
    return "yosys exited with an error"


def cell_count(stat_json, top=TOP):
    try:
        stat = json.loads(Path(stat_json).read_text())
        return int(stat["modules"][f"\\{top}"]["num_cells"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{stat_json} has no cell count for {top}: {error!r}") from None


# reset test

UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def reset_test(directory, sources=None):
    """Output bits that were ever unknown after reset, from the Icarus reset test."""
    sources = sorted(RTL.glob("*.sv")) if sources is None else list(sources)
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_TEST), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the reset test does not compile: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=directory)
    (directory / "reset_test.log").write_text(ran.stdout + ran.stderr)
    return unknown_outputs(ran.stdout, ran.returncode)


def unknown_outputs(text, returncode=0):
    found = UNKNOWN.findall(text)
    if returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test did not report its unknown outputs once (exit {returncode})")
    return int(found[0])


# cases around the plant

def run_cases(directory, sources=None, cases=None):
    """Records of the cocotb cases, one a case, in the order they ran."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    sources = sorted(RTL.glob("*.sv")) if sources is None else list(sources)
    build = directory / "cases"
    results = build / "results.jsonl"
    build.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)

    # the simulator's Python takes the caller's path, which must reach the project and the cases
    for path in (str(ROOT / "tests" / "logic"), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
        xml = runner.test(test_module="controller_cases", hdl_toplevel=TOP, build_dir=build, test_dir=build,
                          extra_env={"AALIS_LOGIC_RESULTS": str(results)}, log_file=build / "cases.log",
                          testcase=cases)
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cases did not run: {error!r} (see {build})") from None
    return read_results(results, ran_cases(xml))


def ran_cases(xml):
    text = Path(xml).read_text() if Path(xml).is_file() else ""
    names = re.findall(r'<testcase[^>]*\bname="([^"]+)"', text)
    if not names:
        raise BenchError(f"{xml} lists no case")
    return names


def read_results(path, expected):
    """One record a case; a case that left none counts as one failure."""
    records = {}
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            try:
                record = json.loads(line)
                records[record["case"]] = (int(record["passed"]), list(record["failed"]), list(record["notes"]))
            except (ValueError, KeyError, TypeError):
                raise BenchError(f"{path}: a garbled record: {line!r}") from None
    results = []
    for name in expected:
        results.append((name, *records.pop(name, (0, ["left no record"], []))))
    for name, record in records.items():
        results.append((name, *record))
    return results


def main():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            print(f"logic bench failed: {tool} is not on PATH", file=sys.stderr)
            return 1
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    cases = sys.argv[1:] or None
    try:
        cells = synthesise(directory / "synthesis")
        unknown = reset_test(directory / "reset")
        results = run_cases(directory, cases=cases)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name, passed, failed, notes in results:
        failures += len(failed)
        verdict = "pass" if not failed else "FAIL: " + "; ".join(failed)
        print(f"case {name}: {verdict} ({passed + len(failed)} checks)")
        for note in notes:
            print(f"  {note}")
    print(f"synthesis: {cells} cells of sg13g2_stdcell, no latch")
    print(f"reset test: {unknown} output bits unknown after reset")
    print(f"cells = {cells}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    usage = os.times()
    print(f"cpu seconds: {usage.children_user + usage.children_system + usage.user + usage.system:.0f}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
