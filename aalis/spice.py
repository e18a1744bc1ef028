import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURES = ("error", "simulation interrupted", "timestep too small", "singular matrix",
            "no convergence", "failed")

# ngspice prints these inside a line, and a run that printed one can still leave a partial table
ABORTS = ("timestep too small", "simulation(s) aborted", "simulation interrupted", "iteration limit reached")

# signs that a run stopped at its operating point or first steps, where another setting can serve
RETRY_ON = ("timestep too small", "op failed", "gmin stepping failed", "source stepping failed",
            "iteration limit reached")


class SimulationError(RuntimeError):
    pass


def netlist_lines(text):
    """Lines of a netlist as ngspice reads them: inline comments ($ or ;) cut, comment lines
    dropped and continuation lines (+) joined to the line before, case kept."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


class Workspace:
    """One run folder with the corner's header and the listed cells, as signoff gives them.

    signoff counts a command bench as one core, so a bench runs one ngspice at a time."""

    _one_at_a_time = threading.Lock()

    def __init__(self, directory=None, header=None, netlist=None):
        env = os.environ
        try:
            self.directory = Path(directory or env["SIGNOFF_DIR"])
            self.header = Path(header or env["SIGNOFF_HEADER"])
            self.netlist = Path(netlist or env["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.directory.mkdir(parents=True, exist_ok=True)
        self.corner = env.get("SIGNOFF_CORNER", "tt")
        self.vdd = _supply("SIGNOFF_VDD")
        self.vcc = _supply("SIGNOFF_VCC")
        self.temp = float(env.get("SIGNOFF_TEMP", "25"))
        self.seed = env.get("SIGNOFF_SEED", "")
        self.cpu_seconds = {}
        self._write_spiceinit()

    def _write_spiceinit(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = [f"osdi '{kit / name}'" for name in OSDI]
        lines.append("set num_threads=1")
        (self.directory / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, body, include=()):
        parts = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        parts += [f".include {ROOT / path}" for path in include]
        parts += [body.strip(), ".end", ""]
        return "\n".join(parts)

    def run(self, name, body, include=(), title=None, pause=False):
        """Run one deck; return the figures it printed as 'name = value'.

        With pause, a transient that its own stop command paused is not taken for an aborted one."""
        path = self.directory / f"{name}.sp"
        path.write_text(self.deck(title or name, body, include))
        log = self.directory / f"{name}.log"
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with self._one_at_a_time, open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.directory, env=env,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        problem = check_log(text, pause)
        if process.returncode != 0 or problem:
            raise SimulationError(f"{name}: {problem or f'ngspice exit {process.returncode}'} (see {log})")
        return parse_figures(text)

    def run_retrying(self, name, decks, retry_on=RETRY_ON, pause=False):
        """Run the decks of decks(attempt) for attempt 0, 1, ... until one runs; (figures, attempt).

        decks(attempt) gives the body for that attempt, or None when no setting is left. A run that
        fails without one of the retry signs in its log fails at once. Each failed attempt's log
        is kept beside the run, and its CPU time under its own key."""
        attempt = 0
        while True:
            body = decks(attempt)
            if body is None:
                raise SimulationError(f"{name}: no attempt ran")
            try:
                return self.run(name, body, pause=pause), attempt
            except SimulationError as error:
                log = self.directory / f"{name}.log"
                text = log.read_text(errors="replace").lower() if log.is_file() else ""
                if decks(attempt + 1) is None or not any(sign in text for sign in retry_on):
                    raise
                log.replace(self.directory / f"{name}_attempt{attempt}.log")
                self.cpu_seconds[f"{name} attempt {attempt}"] = self.cpu_seconds.pop(name, 0.0)
                print(f"{name}: {error}; log kept as {name}_attempt{attempt}.log, trying attempt {attempt + 1}",
                      file=sys.stderr)
                attempt += 1

    def table(self, name, stop=None):
        return read_wrdata(self.directory / name, stop)


def _supply(name):
    try:
        return float(os.environ[name])
    except KeyError:
        raise SimulationError(f"{name} is not set: run this bench through signoff") from None
    except ValueError:
        raise SimulationError(f"{name} is not a number: {os.environ[name]!r}") from None


def check_log(text, pause=False):
    """The first line of an ngspice log that shows a failed or aborted run, or an empty string.

    With pause, the lines with which ngspice ends a transient after its stop condition is met are
    allowed: the doAnalyses line (which may read 'pause requested' or, on a large circuit, 'Too many
    iterations without convergence') and 'simulation interrupted'."""
    lines = text.splitlines()
    met = next((index for index, line in enumerate(lines) if "condition met: stop" in line.lower()), None) \
        if pause else None
    for index, line in enumerate(lines):
        low = line.strip().lower()
        if met is not None and index > met and (low.startswith("doanalyses:") or "simulation interrupted" in low):
            continue
        if any(sign in low for sign in ABORTS):
            return line.strip()
        if low.startswith("warning") or low.startswith("note"):
            continue
        if any(low.startswith(word) for word in FAILURES):
            return line.strip()
        if "measure" in low and "failed" in low:
            return line.strip()
    return ""


def extracted_blocks(netlist_text):
    """Blocks that a signoff netlist gives as the extraction of their layout, in its order."""
    return re.findall(r"^\*\s*(\S+), extracted by", netlist_text, re.M)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path, stop=None):
    """Columns of an ngspice wrdata file, with one time (or frequency) column kept.

    With stop, a table whose axis ends short of it fails, as an aborted run leaves one."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not pairs")
    x = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], x):
            raise SimulationError(f"{path}: column {column} is not the common axis")
    if stop is not None and x[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {x[-1]:.6g}, short of {stop:.6g}: the run stopped early")
    return x, data[:, 1::2].T


def emit(name, value):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
