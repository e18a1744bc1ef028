import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib import ticker

from aalis.measure import MeasurementError, crossings
from aalis.spice import ROOT, SimulationError, Workspace, emit

TABLES = ROOT / "build" / "tables"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss", "ff")
RUN = "make tables, schematic devices"

# mos sweeps
MOS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
MOS_WIDTH_UM = 5.0
VGS_STEP = 0.01
OP_VARS = ("ids", "gm", "gds", "fug", "vth")
MOS_COLUMNS = ("l_um", "vds_v", "vgs_v", "vth_v", "vov_v", "id_ua", "id_w_ua_um", "gm_id_1_v", "ft_ghz", "gm_gds")

# at vgs = vdd, the model's fug must agree this closely with the ft of an ac run
FT_CHECK_TOLERANCE = 0.05
MOS_AC = (1e5, 1e12)

# hbt sweeps
EMITTER_AREA_UM2 = 0.07 * 0.90
HBT_VCE = (0.9, 1.5)
VBE_START, VBE_STOP, VBE_STEP = 0.45, 1.15, 0.0025
IC_MAX = 3e-3
JC_MIN = 0.01
HBT_AC = (1e7, 1e12)
AC_POINTS = 10
H21_LEVEL = 5.0
HBT_COLUMNS = ("vce_v", "vbe_v", "ic_ua", "jc_ma_um2", "beta", "gm_ms", "ft_ghz", "tau_ps")

# cml gate
TAIL_UA = (100, 150, 200, 250, 300, 400, 500, 600, 800, 1000, 1200)
SWING = 0.3
PRESCALER_TAIL_UA = 300
RPPD_SHEET = 260.0
RPPD_ENDS = 2 * 35.0
RPPD_WIDTH_UM = 1.0
RPPD_WIDTH_GAIN_UM = 0.006
CML_EDGE = 50e-12
CML_WIDTH = 300e-12
CML_STOP = 600e-12
CML_STEP = 0.2e-12
CML_COLUMNS = ("tail_ua", "load_ohm", "load_l_um", "swing_v", "delay_rise_ps", "delay_fall_ps", "delay_ps")


class TableError(RuntimeError):
    pass


# tables on disk

def write_table(path, columns, rows, note):
    if not rows:
        raise TableError(f"{path.name} has no rows")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_format(row[column]) for column in columns])


def _format(value):
    return f"{value:.6g}"


def read_table(path):
    """Rows of a table as dicts of floats, its comment line skipped."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing: run make tables")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            rows.append({key: float(value) for key, value in row.items()})
        except (TypeError, ValueError):
            raise TableError(f"{path.name}: row {number} does not parse: {row}") from None
    if not rows:
        raise TableError(f"{path} has no rows")
    return rows


def table_path(name, corner, folder=TABLES):
    return Path(folder) / f"{name}_{corner}.csv"


# mos

def mos_probe(device, index, name):
    return f"@n.xm{index}.n{device}[{name}]"


def mos_deck(device, vdd):
    sign = MOS[device]
    lines = ["vg g 0 dc 0 ac 1"]
    for index, length in enumerate(LENGTHS_UM):
        lines += [
            f"va{index} g g{index} 0",
            f"vd{index} d{index} 0 {sign * vdd / 2:.4f}",
            f"xm{index} d{index} g{index} 0 0 {device} w={MOS_WIDTH_UM}u l={length}u",
        ]
    probes = [mos_probe(device, index, name) for index in range(len(LENGTHS_UM)) for name in OP_VARS]
    ammeters = [f"i(vd{index}) i(va{index})" for index in range(len(LENGTHS_UM))]
    lines += [
        ".control",
        "save " + " ".join(probes + ammeters),
        f"dc vg 0 {sign * vdd:.4f} {sign * VGS_STEP:.4f}",
        f"wrdata {device}_dc.dat " + " ".join(probes),
        f"alter vg dc = {sign * vdd:.4f}",
        "op",
        f"wrdata {device}_op.dat " + " ".join(probes),
        f"ac dec {AC_POINTS} {MOS_AC[0]:g} {MOS_AC[1]:g}",
        f"wrdata {device}_ac.dat " + " ".join(ammeters),
        ".endc",
    ]
    return "\n".join(lines)


def mos_rows(vgs, values, vds):
    """Table rows from the swept gate voltage and the op variables of each length.

    values[index][name] holds the sweep of one op variable of the device of LENGTHS_UM[index]; voltages
    and currents are taken as magnitudes, so the pmos reads as the nmos does."""
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        ids = np.abs(values[index]["ids"])
        gm = np.abs(values[index]["gm"])
        gds = np.abs(values[index]["gds"])
        vth = np.abs(values[index]["vth"])
        fug = np.abs(values[index]["fug"])
        for point, gate in enumerate(np.abs(vgs)):
            if ids[point] <= 0 or gds[point] <= 0:
                raise TableError(f"l {length} um, vgs {gate:.3f} V: no drain current or output conductance")
            rows.append({
                "l_um": length,
                "vds_v": abs(vds),
                "vgs_v": gate,
                "vth_v": vth[point],
                "vov_v": gate - vth[point],
                "id_ua": ids[point] * 1e6,
                "id_w_ua_um": ids[point] * 1e6 / MOS_WIDTH_UM,
                "gm_id_1_v": gm[point] / ids[point],
                "ft_ghz": fug[point] / 1e9,
                "gm_gds": gm[point] / gds[point],
            })
    return rows


def split_probes(columns, names, count):
    """Columns of a wrdata table, in the order the deck wrote them, as one dict for each device."""
    expected = count * len(names)
    if len(columns) != expected:
        raise TableError(f"{len(columns)} columns where {expected} were written")
    return [{name: columns[index * len(names) + slot] for slot, name in enumerate(names)}
            for index in range(count)]


def complex_columns(path):
    """Frequency and complex columns of an ngspice wrdata file of ac vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or data.shape[1] % 3:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not triples of frequency, real and imaginary")
    frequency = data[:, 0]
    for column in range(3, data.shape[1], 3):
        if not np.array_equal(data[:, column], frequency):
            raise SimulationError(f"{path}: column {column} is not the common frequency")
    return frequency, data[:, 1::3] + 1j * data[:, 2::3]


def transit_frequency(frequency, h21, level=H21_LEVEL):
    """ft from the short-circuit current gain: level times the frequency at which |h21| falls to level.

    The gain falls at 20 dB a decade well above its beta corner and well below ft, and level sits there;
    the crossing is interpolated on logarithmic axes."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(h21))
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise TableError("the current gain needs a rising frequency axis of its own length")
    below = np.flatnonzero(gain < level)
    if below.size == 0 or below[0] == 0:
        raise TableError(f"|h21| does not fall through {level} inside the sweep")
    span = [below[0], below[0] - 1]
    crossing = np.interp(math.log(level), np.log(gain[span]), np.log(frequency[span]))
    return level * math.exp(crossing)


def check_fug(fug, frequency, gains, tolerance=FT_CHECK_TOLERANCE):
    """The worst relative gap between the model's fug and the ft of the ac run, one device each."""
    worst = 0.0
    for index, value in enumerate(fug):
        measured = transit_frequency(frequency, gains[:, index])
        gap = abs(value - measured) / measured
        if gap > tolerance:
            raise TableError(f"device {index}: fug {value / 1e9:.4g} GHz against {measured / 1e9:.4g} GHz "
                             "from the ac run")
        worst = max(worst, gap)
    return worst


def mos_table(workspace, device):
    """Rows of one device type at the workspace's corner, and the worst gap of its ft check."""
    workspace.run(device, mos_deck(device, workspace.vdd), title=f"{device} gm/id sweep")
    vgs, columns = workspace.table(f"{device}_dc.dat")
    values = split_probes(columns, OP_VARS, len(LENGTHS_UM))
    _, columns = workspace.table(f"{device}_op.dat")
    op = split_probes(columns, OP_VARS, len(LENGTHS_UM))
    frequency, currents = complex_columns(workspace.directory / f"{device}_ac.dat")
    gains = currents[:, 0::2] / currents[:, 1::2]
    gap = check_fug([abs(entry["fug"][0]) for entry in op], frequency, gains)
    return mos_rows(vgs, values, workspace.vdd / 2), gap


# hbt

def vbe_grid():
    count = int(round((VBE_STOP - VBE_START) / VBE_STEP)) + 1
    return np.round(VBE_START + VBE_STEP * np.arange(count), 4)


def hbt_deck(ac_points=None):
    """The dc sweep over vbe_grid(), or with ac_points an ac run at each of those base voltages."""
    lines = ["vb b 0 dc 0 ac 1"]
    for index, vce in enumerate(HBT_VCE):
        lines += [
            f"vb{index} b b{index} 0",
            f"vc{index} c{index} 0 {vce}",
            f"xq{index} c{index} b{index} 0 0 npn13G2 Nx=1",
        ]
    ammeters = " ".join(f"i(vc{index}) i(vb{index})" for index in range(len(HBT_VCE)))

    # each ac run solves its operating point afresh, and at 125 c the self-heating node stalls that
    # solution at low current unless every node has a 1 tohm shunt, which moves beta by under 0.3%
    # in the lowest rows
    lines += [".options rshunt=1e12", ".control", f"save {ammeters}"]
    if ac_points is None:
        lines += [f"dc vb {VBE_START} {VBE_STOP} {VBE_STEP}", f"wrdata npn13g2_dc.dat {ammeters}"]
    else:
        lines.append("set appendwrite")
        for vbe in ac_points:
            lines += [f"alter vb dc = {vbe}",
                      f"ac dec {AC_POINTS} {HBT_AC[0]:g} {HBT_AC[1]:g}",
                      f"wrdata npn13g2_ac.dat {ammeters}"]
    lines.append(".endc")
    return "\n".join(lines)


def in_range(ic):
    jc = ic * 1e3 / EMITTER_AREA_UM2
    return (jc >= JC_MIN) & (ic <= IC_MAX)


def ac_blocks(frequency, values, count):
    """Split appended ac runs into count blocks on one frequency axis each."""
    if count < 1 or frequency.size % count:
        raise TableError(f"{frequency.size} ac rows do not split into {count} runs")
    size = frequency.size // count
    axis = frequency[:size]
    for block in range(count):
        if not np.allclose(frequency[block * size:(block + 1) * size], axis, rtol=1e-9, atol=0):
            raise TableError(f"ac run {block} has a frequency axis of its own")
    return axis, [values[block * size:(block + 1) * size] for block in range(count)]


def hbt_rows(vbe, dc, frequency, blocks):
    """Table rows from the dc sweep and one ac run at each of its points.

    dc holds collector and base current of each vce in turn, and blocks the ac runs with the same
    columns, one for each point of vbe; points outside JC_MIN and IC_MAX are left out."""
    if len(blocks) != len(vbe):
        raise TableError(f"{len(blocks)} ac runs for {len(vbe)} base voltages")
    rows = []
    for index, vce in enumerate(HBT_VCE):
        collector = np.abs(dc[2 * index])
        base = np.abs(dc[2 * index + 1])
        keep = in_range(collector)
        for point, voltage in enumerate(vbe):
            if not keep[point]:
                continue
            ic = collector[point]
            ac = blocks[point]
            ft = transit_frequency(frequency, ac[:, 2 * index] / ac[:, 2 * index + 1])
            rows.append({
                "vce_v": vce,
                "vbe_v": voltage,
                "ic_ua": ic * 1e6,
                "jc_ma_um2": ic * 1e3 / EMITTER_AREA_UM2,
                "beta": ic / base[point],
                "gm_ms": abs(ac[0, 2 * index]) * 1e3,
                "ft_ghz": ft / 1e9,
                "tau_ps": 1e12 / (2 * math.pi * ft),
            })
    return rows


def hbt_table(workspace):
    """The dc sweep, then the ac runs at the base voltages whose current lies in the table's range."""
    grid = vbe_grid()
    workspace.run("npn13g2_dc", hbt_deck(), title="npn13G2 dc sweep")
    vbe, dc = workspace.table("npn13g2_dc.dat")
    if vbe.size != grid.size or not np.allclose(vbe, grid, atol=1e-6):
        raise TableError(f"the dc sweep has {vbe.size} points where {grid.size} were asked")
    for index, vce in enumerate(HBT_VCE):
        collector = np.abs(dc[2 * index])
        if collector[0] * 1e3 / EMITTER_AREA_UM2 >= JC_MIN or collector[-1] <= IC_MAX:
            raise TableError(f"vce {vce} V: the base voltages do not span the table's range of collector current")
    chosen = np.flatnonzero(np.any([in_range(np.abs(dc[2 * index])) for index in range(len(HBT_VCE))], axis=0))

    (workspace.directory / "npn13g2_ac.dat").unlink(missing_ok=True)
    workspace.run("npn13g2_ac", hbt_deck(vbe[chosen]), title="npn13G2 current gain")
    frequency, values = complex_columns(workspace.directory / "npn13g2_ac.dat")
    axis, blocks = ac_blocks(frequency, values, chosen.size)
    return hbt_rows(vbe[chosen], dc[:, chosen], axis, blocks)


# cml gate

def load_length_um(tail_ua):
    """rppd length, at 1 um width, whose nominal resistance gives SWING at the tail current."""
    resistance = SWING / (tail_ua * 1e-6)
    return round((resistance - RPPD_ENDS) * (RPPD_WIDTH_UM + RPPD_WIDTH_GAIN_UM) / RPPD_SHEET, 2)


def load_ohm(length_um):
    return RPPD_SHEET * length_um / (RPPD_WIDTH_UM + RPPD_WIDTH_GAIN_UM) + RPPD_ENDS


def cml_deck(vcc):
    # every gate carries its latch's hold pair, whose tail device is off while the gate tracks
    lines = [
        ".subckt tables_cml_gate vcc vss ip in op on tail hold l=3.6u i=300u",
        f"xra vcc op vss rppd w={RPPD_WIDTH_UM}u l={{l}}",
        f"xrb vcc on vss rppd w={RPPD_WIDTH_UM}u l={{l}}",
        "xqa on ip tail vss npn13G2 Nx=1",
        "xqb op in tail vss npn13G2 Nx=1",
        "itail tail vss {i}",
        "xqha on op hold vss npn13G2 Nx=1",
        "xqhb op on hold vss npn13G2 Nx=1",
        "xqhc hold vss vss vss npn13G2 Nx=1",
        ".ends tables_cml_gate",
        "vsupply vcc 0 {vcc}",
    ]
    low, high = vcc - SWING, vcc
    edge = 20e-12
    period = 2 * (CML_WIDTH + edge)
    lines += [
        f"vip ip 0 pulse({low} {high} {CML_EDGE:g} {edge:g} {edge:g} {CML_WIDTH:g} {period:g})",
        f"vin in 0 pulse({high} {low} {CML_EDGE:g} {edge:g} {edge:g} {CML_WIDTH:g} {period:g})",
    ]

    # four gates a chain: the first shapes the edge, the second is timed, the others load it
    probes = []
    for chain, tail in enumerate(TAIL_UA):
        inputs = ("ip", "in")
        for gate in range(4):
            outputs = (f"p{chain}_{gate}", f"n{chain}_{gate}")
            lines.append(f"x{chain}_{gate} vcc 0 {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} "
                         f"t{chain}_{gate} h{chain}_{gate} tables_cml_gate l={load_length_um(tail)}u i={tail}u")
            inputs = outputs
        probes += [f"v(p{chain}_0,n{chain}_0)", f"v(p{chain}_1,n{chain}_1)"]
    lines += [
        ".options method=trap",
        ".control",
        f"tran {CML_STEP:g} {CML_STOP:g} 0 {CML_STEP:g}",
        "wrdata cml.dat " + " ".join(probes),
        ".endc",
    ]
    return "\n".join(lines)


def gate_delay(t, before, after):
    """Rise and fall delay from the differential input to the differential output, one edge each."""
    delays = []
    for edge in ("rise", "fall"):
        start = crossings(t, before, 0.0, edge)
        stop = crossings(t, after, 0.0, edge)
        if start.size != 1 or stop.size != 1:
            raise TableError(f"{edge}: {start.size} input and {stop.size} output crossings, one each expected")
        if stop[0] <= start[0]:
            raise TableError(f"{edge}: the output crosses before the input")
        delays.append(stop[0] - start[0])
    return tuple(delays)


def cml_rows(t, columns):
    if len(columns) != 2 * len(TAIL_UA):
        raise TableError(f"{len(columns)} cml columns where {2 * len(TAIL_UA)} were written")
    rows = []
    for chain, tail in enumerate(TAIL_UA):
        before, after = columns[2 * chain], columns[2 * chain + 1]
        rise, fall = gate_delay(t, before, after)
        length = load_length_um(tail)
        rows.append({
            "tail_ua": tail,
            "load_ohm": load_ohm(length),
            "load_l_um": length,
            "swing_v": (after.max() - after.min()) / 2,
            "delay_rise_ps": rise * 1e12,
            "delay_fall_ps": fall * 1e12,
            "delay_ps": (rise + fall) / 2 * 1e12,
        })
    return rows


def cml_table(workspace):
    workspace.run("cml", cml_deck(workspace.vcc), title="cml gate delay against tail current")
    t, columns = workspace.table("cml.dat", stop=CML_STOP)
    return cml_rows(t, columns)


# key figures

def peak(rows, x, y, where=None):
    """The row of largest y among those that match where, as (x, y); a peak at either end of the
    rows, where y may still rise beyond them, fails."""
    chosen = sorted((row for row in rows if all(row[key] == value for key, value in (where or {}).items())),
                    key=lambda row: row[x])
    if len(chosen) < 3:
        raise TableError(f"{len(chosen)} rows match {where}, too few for a peak")
    best = max(range(len(chosen)), key=lambda index: chosen[index][y])
    if best in (0, len(chosen) - 1):
        raise TableError(f"{y} peaks at the end of the rows of {where}, {x} = {chosen[best][x]:.4g}")
    return chosen[best][x], chosen[best][y]


def interpolate(rows, x, y, value, where=None, log=False):
    """y at x = value, linear between the two rows around it (x on a log axis with log)."""
    chosen = sorted((row for row in rows if all(row[key] == match for key, match in (where or {}).items())),
                    key=lambda row: row[x])
    xs = np.array([row[x] for row in chosen])
    ys = np.array([row[y] for row in chosen])
    if xs.size < 2 or not xs[0] <= value <= xs[-1]:
        raise TableError(f"{x} = {value} is outside the rows of {where}")
    if log:
        return float(np.interp(math.log(value), np.log(xs), ys))
    return float(np.interp(value, xs, ys))


def nearest(rows, x, value, where=None):
    """The row whose x is closest to value, among those that match where."""
    chosen = [row for row in rows if all(row[key] == match for key, match in (where or {}).items())]
    if not chosen:
        raise TableError(f"no row matches {where}")
    return min(chosen, key=lambda row: abs(row[x] - value))


def key_figures(nmos, pmos, npn, cml, vdd):
    figures = {}
    vce = HBT_VCE[0]
    jc, ft = peak(npn, "jc_ma_um2", "ft_ghz", {"vce_v": vce})
    figures["npn13g2_ft_peak_ghz"] = ft
    figures["npn13g2_jc_peak_ma_um2"] = jc
    for name, current_ua in (("pair", PRESCALER_TAIL_UA), ("reference", 100)):
        density = current_ua * 1e-3 / EMITTER_AREA_UM2
        figures[f"npn13g2_ft_{name}_ghz"] = interpolate(npn, "jc_ma_um2", "ft_ghz", density, {"vce_v": vce}, log=True)
    figures["cml_delay_300ua_ps"] = nearest(cml, "tail_ua", PRESCALER_TAIL_UA)["delay_ps"]
    figures["cml_delay_min_ps"] = min(row["delay_ps"] for row in cml)
    for name, rows in (("nmos", nmos), ("pmos", pmos)):
        on = nearest(rows, "vgs_v", vdd, {"l_um": LENGTHS_UM[0]})
        figures[f"{name}_ft_max_ghz"] = on["ft_ghz"]
        figures[f"{name}_idsat_ua_um"] = on["id_w_ua_um"]
        figures[f"{name}_gm_id_at_1ua_um"] = interpolate(rows, "id_w_ua_um", "gm_id_1_v", 1.0, {"l_um": 1.0}, log=True)
    return figures


# sweep at one corner

def sweep(folder=TABLES):
    workspace = Workspace()
    corner = workspace.corner
    for name in ("sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "cml"):
        table_path(name, corner, folder).unlink(missing_ok=True)

    note = (f"aalis.tables, {RUN}, corner {corner}, {workspace.temp:g} C, vdd {workspace.vdd:g} V, "
            f"vcc {workspace.vcc:g} V")
    tables = {}
    gaps = []
    for device in MOS:
        rows, gap = mos_table(workspace, device)
        tables[device] = rows
        gaps.append(gap)
    tables["npn13g2"] = hbt_table(workspace)
    tables["cml"] = cml_table(workspace)

    columns = {"sg13_lv_nmos": MOS_COLUMNS, "sg13_lv_pmos": MOS_COLUMNS, "npn13g2": HBT_COLUMNS, "cml": CML_COLUMNS}
    for name, rows in tables.items():
        write_table(table_path(name, corner, folder), columns[name], rows, note)
        print(f"wrote {table_path(name, corner, folder)} ({len(rows)} rows)", file=sys.stderr)

    figures = key_figures(tables["sg13_lv_nmos"], tables["sg13_lv_pmos"], tables["npn13g2"], tables["cml"],
                          workspace.vdd)
    figures["mos_ft_check_pct"] = max(gaps) * 100
    for name, value in figures.items():
        emit(name, value)
    print(f"cpu seconds: {sum(workspace.cpu_seconds.values()):.0f}", file=sys.stderr)


# plots

PLOT_LENGTHS_UM = (0.13, 0.5, 2.0)
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
LENGTH_STYLES = ("-", "--", ":")
PLOT_DENSITY_MIN = 1e-3


def read_corners(name, folder=TABLES):
    return {corner: read_table(table_path(name, corner, folder)) for corner in CORNERS}


def _series(rows, x, y, where):
    """x and y of the rows that match where, in table order (the sweep's own order)."""
    chosen = [row for row in rows if all(row[key] == value for key, value in where.items())]
    return np.array([row[x] for row in chosen]), np.array([row[y] for row in chosen])


def _figure(title, panels=1):
    figure, axes = plt.subplots(1, panels, figsize=(7, 3.6), squeeze=False)
    figure.suptitle(f"{title}\ndrawn by aalis.tables from {RUN}", fontsize=8)
    return figure, list(axes[0])


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", file=sys.stderr)


def _log_labels(axis, which):
    scale = axis.xaxis if which == "x" else axis.yaxis
    scale.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    scale.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    scale.set_minor_formatter(ticker.NullFormatter())


def plot_mos(tables, x, y, xlabel, ylabel, title, path, logx=False, logy=False):
    figure, axes = _figure(title, 2)
    for axis, device in zip(axes, MOS):
        for corner in CORNERS:
            for length, style in zip(PLOT_LENGTHS_UM, LENGTH_STYLES):
                xs, ys = _series(tables[device][corner], x, y, {"l_um": length})
                density, _ = _series(tables[device][corner], "id_w_ua_um", y, {"l_um": length})
                keep = density >= PLOT_DENSITY_MIN
                axis.plot(xs[keep], ys[keep], style, color=CORNER_COLOURS[corner], linewidth=0.9,
                          label=f"{corner}, l {length:g} um")
        axis.set_title(device, fontsize=8)
        axis.set_xlabel(xlabel, fontsize=8)
        axis.set_ylabel(ylabel, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both" if logy or logx else "major", linewidth=0.3)
        if logx:
            axis.set_xscale("log")
            _log_labels(axis, "x")
        if logy:
            axis.set_yscale("log")
            _log_labels(axis, "y")
    axes[0].legend(fontsize=5.5, ncol=3)
    _save(figure, path)


def plot_npn(tables, path):
    figure, axes = _figure("npn13G2 (Nx = 1) transit frequency against collector current density")
    axis = axes[0]
    for corner in CORNERS:
        for vce, style in zip(HBT_VCE, LENGTH_STYLES):
            xs, ys = _series(tables[corner], "jc_ma_um2", "ft_ghz", {"vce_v": vce})
            axis.plot(xs, ys, style, color=CORNER_COLOURS[corner], linewidth=0.9, label=f"{corner}, vce {vce:g} V")
    for current_ua, label in ((100, "100 uA"), (PRESCALER_TAIL_UA, "300 uA")):
        axis.axvline(current_ua * 1e-3 / EMITTER_AREA_UM2, color="gray", linewidth=0.5)
        axis.text(current_ua * 1e-3 / EMITTER_AREA_UM2, 380, f" {label} on Nx = 1", fontsize=6, rotation=90)
    axis.set_xscale("log")
    _log_labels(axis, "x")
    axis.set_xlabel("jc (mA/um2)", fontsize=8)
    axis.set_ylabel("ft (GHz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    _save(figure, path)


def plot_cml(tables, path):
    figure, axes = _figure("CML gate delay against tail current (npn13G2 pair, rppd loads for 0.3 V, "
                           "loaded by the next gate and a hold pair)")
    axis = axes[0]
    for corner in CORNERS:
        xs, ys = _series(tables[corner], "tail_ua", "delay_ps", {})
        axis.plot(xs, ys, "o-", color=CORNER_COLOURS[corner], linewidth=0.9, markersize=3, label=corner)
    axis.axvline(PRESCALER_TAIL_UA, color="gray", linewidth=0.5)
    axis.set_xlabel("tail current (uA)", fontsize=8)
    axis.set_ylabel("delay (ps)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    _save(figure, path)


def plot(folder=TABLES, output=PLOTS):
    """Every plot from the tables of the three corners, all of which are read before the first is drawn."""
    output = Path(output)
    mos = {device: read_corners(device, folder) for device in MOS}
    npn = read_corners("npn13g2", folder)
    cml = read_corners("cml", folder)

    output.mkdir(parents=True, exist_ok=True)
    plot_mos(mos, "id_w_ua_um", "gm_id_1_v", "id/w (uA/um)", "gm/id (1/V)",
             "gm/id against current density, vds = vdd/2, w 5 um", output / "table_mos_gm_id.png", logx=True)
    plot_mos(mos, "gm_id_1_v", "ft_ghz", "gm/id (1/V)", "ft (GHz)",
             "ft against gm/id, vds = vdd/2", output / "table_mos_ft.png", logy=True)
    plot_mos(mos, "gm_id_1_v", "gm_gds", "gm/id (1/V)", "gm/gds",
             "intrinsic gain against gm/id, vds = vdd/2", output / "table_mos_gain.png", logy=True)
    plot_npn(npn, output / "table_npn13g2_ft.png")
    plot_cml(cml, output / "table_cml_delay.png")


def main():
    parser = argparse.ArgumentParser(description="gm/id and delay tables for sizing, and their plots.")
    parser.add_argument("step", choices=("sweep", "plot"),
                        help="sweep: one corner, as the tables bench of tables/tables.toml; plot: all three corners")
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    arguments = parser.parse_args()
    if arguments.step == "sweep":
        sweep(arguments.tables)
    else:
        plot(arguments.tables, arguments.plots)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, TableError) as error:
        print(f"tables failed: {error}", file=sys.stderr)
        sys.exit(1)
