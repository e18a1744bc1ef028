import sys
from pathlib import Path

from aalis import measure
from aalis.loop_runs import STDCELLS
from aalis.spice import SimulationError, Workspace, emit
from benches import output_post, stress

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "output.sp"
BLOCKS = ("divide_by_two", "output_buffer")
RAW_TABLES = "output_case*.raw"

# a run that stops at its operating point or first steps is taken again with gear, which
# damps the step sequence that trap let the bias cell's core fall into
METHODS = ("trap", "gear")

# the bench's bias section on its dc loads: the prescaler's, both dividers' and the output
# buffer's reference devices, each output metered
BIAS_LINES = [
    "vcc vcc 0 {vcc}",
    "vdd vdd 0 {vdd}",
    "xbias vcc vdd 0 vdd bias_ok vco_pin cml_pin output_pin pump_pin bias",
    "vmeter_vco vco_pin iref_vco 0",
    "vmeter_cml cml_pin iref_cml 0",
    "vmeter_output output_pin iref_output 0",
    "vmeter_pump pump_pin iref_pump 0",
    "xqprescaler iref_cml iref_cml eprescaler 0 npn13G2 Nx=1",
    "xrprescaler eprescaler 0 0 rppd w=1u l=7.5u",
    "xqfirst iref_cml iref_cml efirst 0 npn13G2 Nx=1",
    "xrfirst efirst 0 0 rppd w=1u l=7.5u",
    "xqsecond iref_cml iref_cml esecond 0 npn13G2 Nx=1",
    "xrsecond esecond 0 0 rppd w=1u l=7.5u",
    "xqoutput iref_output iref_output eoutput 0 npn13G2 Nx=1",
    "xroutput eoutput 0 0 rppd w=1u l=7.5u",
    "xqvco iref_vco iref_vco evco 0 npn13G2 Nx=1",
    "xrvco evco 0 0 rppd w=1u l=7.5u",
    "xqpump iref_pump iref_pump epump 0 npn13G2 Nx=1",
    "xrpump epump 0 0 rppd w=1u l=7.5u",
]
LINES = ("vco", "cml", "output", "pump")
BIAS_INSTANCE = "xbias vcc vdd 0 vdd bias_ok iref_vco iref_cml iref_output iref_pump bias"

# duty case: reset with the input running and enable at 2 ns, so the integrator starts from the
# preset with its sense levels joined, and the 11 periods from 63 ns are measured. 6.25 ps is 40
# steps a cycle of the 4 ghz input. Longer steps (10 and 12.5 ps) stopped with too small a step in
# the bias cell in three of five mismatch samples at tt, and took longer, because each step
# needed more iterations.
DUTY_CASE = """
op
let preset = v(xoutput.trim)/v(vdd)
alterparam trim_share=$&preset
reset
tran 6.25p 74n 63n 6.25p
wrdata output_waveform.txt v(clock_out) v(spine)
write output_case1.raw
meas tran vcc_first_a avg i(vmeter_vcc1) from=63n to=74n
meas tran vcc_second_a avg i(vmeter_vcc2) from=63n to=74n
meas tran vcc_output_a avg i(vmeter_vcc3) from=63n to=74n
meas tran vdd_output_a avg i(vmeter_vdd3) from=63n to=74n
meas tran ref_first_a avg i(vmeter_ref1) from=63n to=74n
meas tran ref_second_a avg i(vmeter_ref2) from=63n to=74n
meas tran ref_output_a avg i(vmeter_ref3) from=63n to=74n
let vcc_a = vcc_first_a + vcc_second_a + vcc_output_a + ref_first_a + ref_second_a + ref_output_a
let power_mw = 1e3 * (vcc_a * v(vcc)[0] + vdd_output_a * v(vdd)[0])
echo "output_power_mw = $&power_mw"
"""

# gate cases from power-up: enable low with the input stopped while the preset brings trim to
# mid-range, enable at 15 ns, the oscillator running from 18 ns, clk_en raised 18 ns later for five
# periods, then 4 ns more. On the chip vco_enable follows the bias start-up, microseconds after
# power-up; 15 ns settles the preset to within 10 mv here.
# The operating point is taken with enable high and enable falls at 0.2 ns, because with the preset
# driving against the held trim the first step failed in the bias cell in two of five tt mismatch
# samples. The operating point also leaves the dividers' latches balanced, and they fall into a
# state within the first nanosecond. Both are orders of events that power-up never has: the reset
# holds enable low from the start, and the dividers settle only once the bias is up, long after
# the preset. The record starts at 3 ns, once the kick of that fall through the coupling capacitor
# has decayed.
GATE_CASE = """
alterparam enable_first=1
alterparam enable_drop=0.2n
alterparam enable_time=15n
alterparam input_start=18n
alterparam clk_en_first=0
alterparam clk_en_rise=36n
alterparam clk_en_fall=41.3n
alterparam trim_share={trim_share}
reset
tran 6.25p 45.3n 3n 6.25p
wrdata output_gate_case{case}.txt v(clock_out) v(clk_en)
write output_case{case}.raw
"""

CASES = {
    "output_case1": DUTY_CASE,
    "output_case2": GATE_CASE.format(trim_share=0, case=2),
    "output_case3": GATE_CASE.format(trim_share=1, case=3),
}


def bias_start(workspace):
    """The bias cell's node voltages and output currents at its own operating point in this run's corner and sample."""
    lines = BIAS_LINES + [".control", "op", "print all"]
    lines += [f"let {line}_current = i(vmeter_{line})" for line in LINES]
    lines += [f"print {line}_current" for line in LINES] + [".endc"]
    figures = workspace.run("output_bias_op", "\n".join(lines))
    nodes = {name: value for name, value in figures.items() if name.startswith("xbias.") and name.count(".") == 1}
    currents = {line: figures.get(f"{line}_current") for line in LINES}
    if not nodes:
        raise SimulationError("the bias cell's operating point printed no nodes")
    missing = [line for line, value in currents.items() if value is None]
    if missing:
        raise SimulationError(f"the bias cell's operating point printed no current on {', '.join(missing)}")
    return nodes, currents


def nodeset(nodes):
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(nodes.items()))


def seed_fixture(fixture, currents):
    """The fixture with the bias cell's outputs held at its own currents, for a start of the other blocks only."""
    if fixture.count(BIAS_INSTANCE) != 1:
        raise SimulationError("the fixture holds no single bias instance to stand in for")
    sources = "\n".join(f"iseed_{line} vcc iref_{line} dc {currents[line]:.6g}" for line in LINES)
    return fixture.replace(BIAS_INSTANCE, sources)


def case_body(fixture, start, control, method):
    return "\n".join([f".include {STDCELLS}", fixture, start, f".options method={method}",
                      ".control", "set num_threads=1", control.strip(), ".endc"])


def seed_control(control, table):
    """The case's commands up to its first analysis, which is run only to its operating point.

    A transient's operating point holds the .ic nodes, which op does not, so a case that starts
    with a transient is seeded from the first point of a one-step transient."""
    commands = []
    for line in control.strip().splitlines():
        if line == "op":
            return "\n".join(commands + ["op", "print all"])
        if line.startswith("tran"):
            return "\n".join(commands + ["tran 6.25p 6.25p", f"write {table}"])
        commands.append(line)
    raise SimulationError("the case holds no analysis")


def case_start(workspace, name, fixture, control, nodes, currents):
    """A .nodeset of every node for one case: the other blocks' operating point on the bias cell's
    own currents, and the bias cell's own nodes."""
    table = f"seed_{name}.raw"
    figures = workspace.run(f"{name}_seed", case_body(seed_fixture(fixture, currents), "",
                                                      seed_control(control, table), METHODS[0]))
    if (workspace.directory / table).is_file():
        _, waves = stress.read_raw(workspace.directory / table)
        figures = {key: float(wave[0]) for key, wave in waves.items()}
    seeds = {key: value for key, value in figures.items()
             if not key.startswith(("xbias.", "iseed_", "i(")) and "#" not in key and "_current" not in key}
    if not seeds:
        raise SimulationError(f"{name}: the seed's operating point printed no nodes")
    return nodeset({**seeds, **nodes})


def run_cases(workspace, nodes, currents):
    """Run every case from its own seeded start; the figures the decks printed."""
    fixture = FIXTURE.read_text()
    printed = {}
    for name, control in CASES.items():
        start = case_start(workspace, name, fixture, control, nodes, currents)

        def decks(attempt, control=control, start=start):
            if attempt >= len(METHODS):
                return None
            return case_body(fixture, start, control, METHODS[attempt])

        figures, attempt = workspace.run_retrying(name, decks)
        if attempt:
            print(f"{name} ran with method={METHODS[attempt]}", file=sys.stderr)
        printed.update(figures)
    return printed


def measure_run(workspace):
    nodes, currents = bias_start(workspace)
    printed = run_cases(workspace, nodes, currents)
    if "output_power_mw" not in printed:
        raise SimulationError("the duty case printed no output_power_mw")

    result = {"output_power_mw": printed["output_power_mw"]}
    result.update(output_post.figures(workspace.directory, workspace.vdd))
    tables = stress.tables(workspace.directory, RAW_TABLES, len(CASES))
    figures, notes = stress.figures(tables, workspace.netlist.read_text(), FIXTURE.read_text(), BLOCKS)
    result.update(figures)
    for note in notes:
        print(note, file=sys.stderr)
    return result


def main():
    workspace = None
    try:
        workspace = Workspace()
        result = measure_run(workspace)
        for name, value in result.items():
            emit(name, value)
    except (OSError, SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"output bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        if workspace is not None:
            seconds = sum(workspace.cpu_seconds.values())
            print(f"ngspice cpu time {seconds:.1f} s in {len(workspace.cpu_seconds)} runs", file=sys.stderr)


if __name__ == "__main__":
    main()
