import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURES = ("error", "simulation interrupted", "timestep too small", "singular matrix",
            "no convergence", "failed")


class SimulationError(RuntimeError):
    pass


class Workspace:
    """One run folder with the corner's header and the listed cells, as signoff gives them."""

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
        self.vdd = float(env.get("SIGNOFF_VDD", "1.2"))
        self.vcc = float(env.get("SIGNOFF_VCC", "2.5"))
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

    def run(self, name, body, include=(), title=None):
        """Run one deck; return the figures it printed as 'name = value'."""
        path = self.directory / f"{name}.sp"
        path.write_text(self.deck(title or name, body, include))
        log = self.directory / f"{name}.log"
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.directory, env=env,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        problem = check_log(text)
        if process.returncode != 0 or problem:
            raise SimulationError(f"{name}: {problem or f'ngspice exit {process.returncode}'} (see {log})")
        return parse_figures(text)

    def run_many(self, jobs, workers=1):
        """Run (name, body[, include]) jobs, a few at a time, each ngspice on one thread."""
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
            return [future.result() for future in futures]

    def table(self, name):
        return read_wrdata(self.directory / name)


def check_log(text):
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("warning"):
            continue
        if any(low.startswith(word) for word in FAILURES) or "simulation interrupted" in low:
            return line.strip()
        if "measure" in low and "failed" in low:
            return line.strip()
    return ""


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path):
    """Columns of an ngspice wrdata file, with one time (or frequency) column kept."""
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
    return x, data[:, 1::2].T


def emit(name, value):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
