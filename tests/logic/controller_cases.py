import json
import math
import os
import traceback

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from aalis import band_search, cold_start
from benches.logic import CASES, FREF, PERIOD, Plant, loop_for, read_table

PERIOD_PS = round(PERIOD * 1e12)
BIAS_TIME = 2e-6
VCC_DELAY = 100e-6

CTRL = 0
DIVIDE = 1
BAND = 2
PUMP = 3
STATUS = 4
BAND_STATUS = 5

START = 1
RECALIBRATE = 2
HOLD_ON_LOSS = 4
OVERRIDE = 16
MIDDLE_BAND = 8

# the sampled plant and the linear model see the release transient a little differently
# (the pump's first pulse lifts vtune for a few cycles in the plant), so the controller's
# lock is compared with the model's to within this many cycles
LOCK_TOLERANCE = 24

# from fb going wrong to locked low in the record: falling-edge sample, resolve, difference, slip
# flag, state, output flip-flop and the record's own edge, plus the cycles for the count to move by 2
PIPELINE_CYCLES = 8


def loss_limit(ratio):
    return PIPELINE_CYCLES + math.ceil(2 / abs(ratio - 1))


class Checks:
    def __init__(self, name):
        self.name = name
        self.failed = []
        self.passed = 0
        self.notes = []

    def check(self, condition, what):
        if condition:
            self.passed += 1
        else:
            self.failed.append(what)
        return condition

    def note(self, text):
        self.notes.append(text)

    def record(self):
        path = os.environ.get("AALIS_LOGIC_RESULTS")
        if path:
            line = {"case": self.name, "passed": self.passed, "failed": self.failed, "notes": self.notes}
            with open(path, "a") as handle:
                handle.write(json.dumps(line) + "\n")


class Bench:
    """The controller with the plant closed around it, and a record of every reference cycle."""

    def __init__(self, dut, corner="tt", divide=32, bands=None, bias_time=BIAS_TIME, vcc_delay=0.0):
        self.dut = dut
        table, self.vdd = read_table(corner)
        self.bands = table if bands is None else bands
        self.plant = Plant(self.bands, self.vdd)
        self.divide = divide
        self.bias_time = bias_time
        self.vcc_delay = vcc_delay
        self.cycle = -1
        self.origin_ps = None
        self.vcc_up = False
        self.bias_enable_cycle = None
        self.bias_ok_cycle = None
        self.fb_mode = "loop"
        self.monitor_override = None
        self.trace = []
        self.counts = []
        self.release_phases = {}
        self._previous_code = None

    # start and bus

    async def start(self):
        dut = self.dut
        for name in ("fb", "bias_ok", "tune_low", "tune_high", "write", "read"):
            getattr(dut, name).value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.reset_n.value = 0
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start())
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        await Timer(PERIOD_PS // 2, unit="ps")
        dut.reset_n.value = 1
        cocotb.start_soon(self._run())

        # the bus comes out of reset two edges after reset_n
        await self.cycles(3)
        if self.divide != 32:
            await self.write(DIVIDE, self.divide)

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.write.value = 1
        dut.address.value = address
        dut.write_data.value = data
        await RisingEdge(dut.ref_clk)
        dut.write.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.read.value = 1
        dut.address.value = address
        await RisingEdge(dut.ref_clk)
        dut.read.value = 0
        await RisingEdge(dut.ref_clk)
        return int(dut.read_data.value)

    async def status(self):
        value = await self.read(STATUS)
        band = await self.read(BAND_STATUS)
        return {"locked": value & 1, "lost_lock": value >> 1 & 1, "cal_done": value >> 2 & 1,
                "cal_fail": value >> 3 & 1, "err_n": value >> 4 & 1, "unused": value >> 5, "band": band}

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, name, value, limit):
        """Cycle at which an output first reads value from now on, or None after limit cycles."""
        for _ in range(limit):
            await RisingEdge(self.dut.ref_clk)
            if self.trace and self.trace[-1][name] == value:
                return self.cycle
        return None

    # plant and record

    def outputs(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in
                ("bias_enable", "vco_enable", "hold", "band", "p", "s", "icp", "locked", "clk_valid", "clk_en")}

    async def _raise_bias_ok(self, delay_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.bias_ok.value = 1

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            self.cycle += 1
            if self.origin_ps is None:
                self.origin_ps = get_sim_time(unit="ps")
            out = self.outputs()
            self.trace.append(out)

            # bias_ok rises bias_time after the edge that set bias_enable, at its exact time
            if out["bias_enable"] and self.bias_enable_cycle is None:
                self.bias_enable_cycle = self.cycle
                delay = round((self.vcc_delay + self.bias_time) * 1e12) - PERIOD_PS
                cocotb.start_soon(self._raise_bias_ok(delay))
            if self.bias_enable_cycle is not None:
                self.vcc_up = (self.cycle - self.bias_enable_cycle + 1) * PERIOD >= self.vcc_delay
            if int(dut.bias_ok.value) and self.bias_ok_cycle is None:
                self.bias_ok_cycle = self.cycle

            # counts taken by the band search, with the code they were taken on
            code = int(dut.search.code.value)
            if int(dut.search.counted.value):
                self.counts.append((self._previous_code, int(dut.search.count.value), self.cycle))
            self._previous_code = code

            running = out["vco_enable"] and self.vcc_up and self.fb_mode != "stopped"
            if len(self.trace) > 1 and self.trace[-2]["hold"] and not out["hold"]:
                self.release_phases[self.cycle] = self.plant.release_phase()
            edges = self.plant.step(out["band"], bool(out["hold"]), running, 4 * out["p"] + out["s"], out["icp"])
            tune_low, tune_high = self.plant.tune_low, self.plant.tune_high
            if self.monitor_override is not None:
                tune_low, tune_high = self.monitor_override
            out["outside"] = int(tune_low or tune_high)
            dut.tune_low.value = int(tune_low)
            dut.tune_high.value = int(tune_high)
            if edges:
                cocotb.start_soon(self._drive_fb(edges))

    async def _drive_fb(self, edges):
        dut = self.dut
        elapsed = 0
        for edge in edges:
            rise = round(edge * 1e12)
            if rise > elapsed:
                await Timer(rise - elapsed, unit="ps")
            dut.fb.value = 1
            high = PERIOD_PS // 4
            await Timer(high, unit="ps")
            dut.fb.value = 0
            elapsed = rise + high

    # what the record shows

    def first(self, name, value, after=0):
        for cycle in range(after, len(self.trace)):
            if self.trace[cycle][name] == value:
                return cycle
        return None

    def held_throughout(self, name, value, start, stop=None):
        return all(out[name] == value for out in self.trace[start:stop])

    def counts_after(self, cycle):
        return [(code, count) for code, count, taken in self.counts if taken > cycle]


def check_search(bench, checks, counts, divide, kept, label):
    """The controller's counts against the model's search replayed with the same count errors."""
    target = band_search.target(divide)
    errors = [count - math.floor(band_search.WINDOW_CYCLES * bench.bands.at(code, bench.vdd / 2) / target)
              for code, count in counts]
    checks.check(counts and all(error in (-1, 0, 1) for error in errors),
                 f"{label}: every count within one of the model's ({counts}, errors {errors})")
    if not counts or any(error not in (-1, 0, 1) for error in errors):
        return None
    model = band_search.search(bench.bands, bench.vdd, target, errors)
    checks.check([tuple(step) for step in model.steps] == list(counts),
                 f"{label}: counts {counts} against the model's {list(model.steps)}")
    checks.check(kept == model.code, f"{label}: band {kept} against the model's {model.code}")
    return model, errors


async def lock_from_cold(bench, checks, limit=12000):
    locked = await bench.wait_for("locked", 1, limit)
    checks.check(locked is not None, f"locked within {limit} cycles")
    return locked


def compare_lock(bench, checks, locked, divide, errors, bias_time, label, retried=False):
    """The controller's lock cycle beside the cold-start model's on the same table. The model's
    loop does not slip cycles, so in a band that cannot reach the target it leaves the window
    later than the plant and its retry comes late; there the model only has to be no earlier."""
    loops = loop_for(bench.bands, divide)
    release = max(bench.release_phases) if bench.release_phases else None
    phase = bench.release_phases.get(release)
    model = cold_start.cold_start(bench.bands, loops, bench.vdd, divide, bias_time, errors, phase=phase)
    worst = cold_start.cold_start(bench.bands, loops, bench.vdd, divide, bias_time, errors)
    difference = None if locked is None else locked - model.declared_edges
    agrees = difference is not None and (difference <= LOCK_TOLERANCE if retried else abs(difference) <= LOCK_TOLERANCE)
    checks.check(agrees, f"{label}: lock at cycle {locked} against the model's declaration at {model.declared_edges}")
    release = bench.first("hold", 0)
    excursion = longest_run(bench.trace[release:locked], "outside", 1) if release is not None else None
    checks.note(f"lock at {locked} cycles from reset, model declares at {model.declared_edges} cycles; "
                f"model lock_time {worst.total * 1e6:.2f} us ({worst.total * FREF:.0f} cycles, "
                f"phase within 40 ps at {worst.settled_edges}); vtune outside the window for at most "
                f"{excursion} cycles running before lock")
    return model


def longest_run(records, name, value):
    longest = run = 0
    for out in records:
        run = run + 1 if out[name] == value else 0
        longest = max(longest, run)
    return longest


async def check_locked_state(bench, checks, divide, band):
    out = bench.trace[-1]
    checks.check(out["clk_valid"] == 1, "clk_valid follows locked")
    checks.check(out["clk_en"] == 1, "clk_en follows locked")
    checks.check(out["hold"] == 0, "hold released in lock")
    checks.check(out["p"] == 7 and out["s"] == divide - 28, f"p = 7 and s = {divide - 28}, not {out['p']} and {out['s']}")
    checks.check(out["band"] == band, f"band output {out['band']} is the kept band {band}")
    status = await bench.status()
    checks.check(status["locked"] == 1 and status["cal_done"] == 1 and status["cal_fail"] == 0,
                 f"status locked and cal_done, not cal_fail ({status})")
    checks.check(status["band"] == band, f"status band {status['band']}")


def kept_band(bench, after=0):
    """Band at the first hold release of the sequence running after cycle after."""
    held = bench.first("hold", 1, after)
    release = None if held is None else bench.first("hold", 0, held)
    return None if release is None else bench.trace[release]["band"]


def check_clock_enable(bench, checks):
    """clk_en and clk_valid are locked itself in every recorded cycle."""
    for name in ("clk_en", "clk_valid"):
        apart = [cycle for cycle, out in enumerate(bench.trace) if out[name] != out["locked"]]
        checks.check(not apart, f"{name} follows locked in every cycle, not at {apart[:4]}")


def check_gated_until_lock(bench, checks, locked):
    """clk_en low from reset release to lock, through the bias wait, the search and acquisition."""
    before = bench.trace[:locked]
    phases = {"bias wait": sum(1 for out in before if not out["vco_enable"]),
              "search": sum(1 for out in before if out["vco_enable"] and out["hold"]),
              "acquisition": sum(1 for out in before if not out["hold"])}
    spans = ", ".join(f"{phase} {count} cycles" for phase, count in phases.items())
    checks.check(all(phases.values()) and all(out["clk_en"] == 0 for out in before),
                 f"clk_en low until lock ({spans})")
    checks.check(bench.trace[locked]["clk_en"] == 1, "clk_en rises with locked")


def check_gated_on_loss(bench, checks, lost):
    checks.check(lost is not None and bench.trace[lost]["clk_en"] == 0, "clk_en falls with locked")


async def run_case(dut, name, body, **settings):
    checks = Checks(name)
    try:
        bench = Bench(dut, **settings)
        await bench.start()
        await body(bench, checks)
        check_clock_enable(bench, checks)
    except Exception:
        checks.check(False, "ran to its end: " + traceback.format_exc().strip().splitlines()[-1])
    checks.record()
    dut.reset_n.value = 0
    await Timer(4 * PERIOD_PS, unit="ps")


# tables made from the hand-made table

def shifted(bands, offset):
    return band_search.Bands(bands.vtune, bands.frequency + offset)


def placed(bands, code, vdd, goal, offset):
    """The table shifted so that band code parks offset Hz from the goal."""
    return shifted(bands, goal + offset - bands.at(code, vdd / 2))


def flattened(bands, code, vdd, slope=10e6):
    """Band code reduced to a gain of slope Hz/V about its park frequency."""
    frequency = bands.frequency.copy()
    frequency[code] = bands.at(code, vdd / 2) + slope * (bands.vtune - vdd / 2)
    return band_search.Bands(bands.vtune, frequency)


def even_table():
    """The hand-made table of sixteen bands 45 MHz apart at 150 MHz/V, at vdd = 1.2 V."""
    return band_search.Bands.read(CASES / "bands_even16.csv"), 1.2


# cases

async def cold_start_case(bench, checks):
    locked = await lock_from_cold(bench, checks)
    kept = kept_band(bench)
    result = check_search(bench, checks, bench.counts_after(0), bench.divide, kept, "search")
    checks.check(len(bench.counts) == 5, f"five counts, not {len(bench.counts)}")
    if locked is not None:
        check_gated_until_lock(bench, checks, locked)
    if result and locked is not None:
        compare_lock(bench, checks, locked, bench.divide, result[1], bench.bias_time, "cold start")
        await check_locked_state(bench, checks, bench.divide, kept)


def cold_start_test(corner, divide):
    async def test(dut):
        await run_case(dut, f"cold_start_{corner}_n{divide}", cold_start_case, corner=corner, divide=divide)
    test.__name__ = f"cold_start_{corner}_n{divide}"
    test.__qualname__ = test.__name__
    return cocotb.test()(test)


cold_start_tt_n32 = cold_start_test("tt", 32)
cold_start_tt_n31 = cold_start_test("tt", 31)
cold_start_ss_n32 = cold_start_test("ss", 32)
cold_start_ss_n31 = cold_start_test("ss", 31)
cold_start_ff_n32 = cold_start_test("ff", 32)
cold_start_ff_n31 = cold_start_test("ff", 31)


async def cal_fail_cycle(bench, limit):
    """The cycle at which cal_fail rises, or None if it stays low for limit cycles."""
    for _ in range(limit):
        await bench.cycles(1)
        if int(bench.dut.sequencer.cal_fail.value):
            return bench.cycle
    return None


async def out_of_reach_case(bench, checks, edge_code):
    failed = await cal_fail_cycle(bench, 6000)
    checks.check(failed is not None, "cal_fail within 6000 cycles")
    kept = kept_band(bench)
    checks.check(kept == edge_code, f"search ends on the end band {edge_code}, not {kept}")
    result = check_search(bench, checks, bench.counts_after(0), bench.divide, kept, "search")
    checks.check(bench.first("locked", 1) is None, "never locked")
    if failed is not None:
        # the last run outside the window, since the pump's first pulses can take vtune out and back
        release = bench.first("hold", 0)
        inside = [] if release is None else [cycle for cycle in range(release, failed)
                                             if bench.trace[cycle]["outside"] == 0]
        left = None if release is None else (inside[-1] + 1 if inside else release)
        after = None if left is None else failed - left
        checks.check(after is not None and 512 <= after <= 512 + 8,
                     f"cal_fail {after} cycles after vtune leaves the window, by the 512-cycle window rule")
        checks.note(f"vtune leaves the window for good {None if left is None else left - release} cycles after "
                    f"release, cal_fail {after} cycles later")
        await bench.cycles(1000)
        checks.check(bench.held_throughout("hold", 1, failed + 2), "hold stays on after cal_fail")
        checks.check(not bench.counts_after(failed), "no search after cal_fail")
        status = await bench.status()
        checks.check(status["cal_fail"] == 1 and status["locked"] == 0, f"status cal_fail ({status})")
    if result:
        try:
            cold_start.lock_time(bench.bands, loop_for(bench.bands, bench.divide), bench.vdd, bench.divide,
                                 bench.bias_time, result[1])
            checks.check(False, "the cold-start model raises CalFail on the same table")
        except cold_start.CalFail as error:
            checks.note(f"model: {error}")


@cocotb.test()
async def out_of_reach_below(dut):
    bands, vdd = even_table()
    await run_case(dut, "out_of_reach_below", lambda bench, checks: out_of_reach_case(bench, checks, 15),
                   bands=shifted(bands, 500e6))


@cocotb.test()
async def out_of_reach_above(dut):
    bands, vdd = even_table()
    await run_case(dut, "out_of_reach_above", lambda bench, checks: out_of_reach_case(bench, checks, 0),
                   bands=shifted(bands, -500e6))


async def expected_band_case(bench, checks, expected, steps=None, retried=None):
    locked = await lock_from_cold(bench, checks)
    kept = kept_band(bench)
    result = check_search(bench, checks, bench.counts_after(0), bench.divide, kept, "search")
    checks.check(kept == expected, f"search keeps band {expected}, not {kept}")
    if steps is not None:
        checks.check(len(bench.counts) == steps, f"{steps} counts, not {len(bench.counts)}")
    final = retried if retried is not None else expected
    if locked is not None:
        checks.check(bench.trace[-1]["band"] == final, f"locked in band {final}, not {bench.trace[-1]['band']}")
    if result and locked is not None:
        model = compare_lock(bench, checks, locked, bench.divide, result[1], bench.bias_time, "cold start",
                             retried=retried is not None)
        codes = [attempt.code for attempt in model.attempts]
        checks.check(codes == ([expected] if retried is None else [expected, retried]),
                     f"model attempts in bands {codes}")
        await check_locked_state(bench, checks, bench.divide, final)


@cocotb.test()
async def end_band_fast(dut):
    bands, vdd = even_table()
    table = placed(bands, 0, vdd, band_search.target(32), -10e6)
    await run_case(dut, "end_band_fast", lambda bench, checks: expected_band_case(bench, checks, 0, 5),
                   bands=table)


@cocotb.test()
async def end_band_slow(dut):
    bands, vdd = even_table()
    # 20 MHz fast reads 257 or 258, so the binary search ends on band 15 and there is no fifth count
    table = placed(bands, 15, vdd, band_search.target(32), 20e6)
    await run_case(dut, "end_band_slow", lambda bench, checks: expected_band_case(bench, checks, 15, 4),
                   bands=table)


@cocotb.test()
async def retry_fast_half(dut):
    # band 3 parks 10 MHz slow and cannot reach the target, so vtune rails high and band 2 takes over
    bands, vdd = even_table()
    table = flattened(placed(bands, 3, vdd, band_search.target(32), -10e6), 3, vdd)
    await run_case(dut, "retry_fast_half", lambda bench, checks: expected_band_case(bench, checks, 3, retried=2),
                   bands=table)


@cocotb.test()
async def retry_slow_half(dut):
    # band 12 parks 10 MHz fast and cannot reach the target, so vtune rails low and band 13 takes over
    bands, vdd = even_table()
    table = flattened(placed(bands, 12, vdd, band_search.target(32), 10e6), 12, vdd)
    await run_case(dut, "retry_slow_half", lambda bench, checks: expected_band_case(bench, checks, 12, retried=13),
                   bands=table)


def gapped(bands, vdd, goal, offset):
    """Band 7 parked offset above the goal and bands 8 to 15 moved to park offset below it."""
    table = placed(bands, 7, vdd, goal, offset)
    frequency = table.frequency.copy()
    frequency[8:] += goal - offset - table.at(8, vdd / 2)
    return band_search.Bands(table.vtune, frequency)


async def search_gap_case(bench, checks, healthy):
    failed = await cal_fail_cycle(bench, 4000)
    checks.check(failed is not None, "cal_fail within 4000 cycles")
    if failed is None:
        return
    await bench.cycles(300)
    counts = bench.counts_after(0)
    codes = [code for code, _ in counts]
    checks.check(len(codes) == 10 and codes[:5] == codes[5:], f"the search runs twice on the same codes: {counts}")
    result = check_search(bench, checks, counts, bench.divide, bench.trace[-1]["band"], "search")
    checks.check(result is not None and result[0].cal_fail, "the model's search ends in cal_fail too")
    checks.check(bench.first("hold", 0) is None, "hold never released")
    checks.check(bench.held_throughout("hold", 1, 0), "hold stays on after cal_fail")
    checks.check(not bench.counts_after(failed), "no search after cal_fail")
    status = await bench.status()
    checks.check(status["cal_fail"] == 1 and status["cal_done"] == 0 and status["locked"] == 0,
                 f"status cal_fail ({status})")

    # with the gap gone, recalibrate leaves FAILED and locks
    bench.plant.bands = healthy
    restart = bench.cycle
    await bench.write(CTRL, RECALIBRATE)
    relocked = await bench.wait_for("locked", 1, 3000)
    checks.check(relocked is not None, "recalibrate locks again")
    checks.check(len(bench.counts_after(restart)) == 5, "recalibrate runs one search")
    status = await bench.status()
    checks.check(status["cal_fail"] == 0 and status["locked"] == 1, f"cal_fail cleared ({status})")
    checks.note(f"counts {counts}, cal_fail at cycle {failed}, lock "
                f"{None if relocked is None else relocked - restart} cycles after recalibrate")


@cocotb.test()
async def search_gap(dut):
    # band 7 parks 75 MHz fast and band 8 75 MHz slow, 4.8 counts either way
    bands, vdd = even_table()
    table = gapped(bands, vdd, band_search.target(32), 75e6)
    await run_case(dut, "search_gap", lambda bench, checks: search_gap_case(bench, checks, bands), bands=table)


async def vcc_late_case(bench, checks):
    locked = await lock_from_cold(bench, checks, limit=20000)
    ok = bench.bias_ok_cycle
    expected = bench.bias_enable_cycle - 1 + (VCC_DELAY + BIAS_TIME) * FREF
    checks.check(ok is not None and abs(ok - expected) <= 1, f"bias_ok late, at cycle {ok} for {expected:.0f}")
    if ok is None:
        return
    checks.check(bench.held_throughout("vco_enable", 0, 0, ok + 1), "oscillator off until bias_ok")
    checks.check(bench.held_throughout("hold", 1, 0, ok + 1), "hold on until bias_ok")
    checks.check(bench.held_throughout("bias_enable", 1, 3, ok + 1), "bias enabled while waiting")
    checks.check(all(taken > ok for _, _, taken in bench.counts), "no count before bias_ok")
    kept = kept_band(bench)
    result = check_search(bench, checks, bench.counts_after(0), bench.divide, kept, "search")
    if result and locked is not None:
        compare_lock(bench, checks, locked, bench.divide, result[1], VCC_DELAY + BIAS_TIME, "late start")
        await check_locked_state(bench, checks, bench.divide, kept)


@cocotb.test()
async def vcc_late(dut):
    await run_case(dut, "vcc_late", vcc_late_case, vcc_delay=VCC_DELAY)


async def fb_stopped_case(bench, checks):
    locked = await lock_from_cold(bench, checks)
    if locked is None:
        return
    await bench.cycles(300)
    stopped = bench.cycle
    bench.fb_mode = "stopped"
    lost = await bench.wait_for("locked", 0, 40)
    checks.check(lost is not None and lost - stopped <= loss_limit(0),
                 f"locked falls {None if lost is None else lost - stopped} cycles after fb stops")
    checks.check(bench.trace[-1]["clk_valid"] == 0, "clk_valid falls with locked")
    check_gated_on_loss(bench, checks, lost)
    status = await bench.status()
    checks.check(status["lost_lock"] == 1, "lost_lock set")
    status = await bench.status()
    checks.check(status["lost_lock"] == 0, "lost_lock clears on read")

    # hold_on_loss is clear, so the sequence starts again with hold on and counts nothing
    await bench.cycles(600)
    checks.check(bench.first("hold", 1, stopped) is not None, "hold back on after the loss")
    counts = bench.counts_after(stopped)
    checks.check(bool(counts) and all(count == 0 for _, count in counts), f"new search counts nothing: {counts}")


@cocotb.test()
async def fb_stopped(dut):
    await run_case(dut, "fb_stopped", fb_stopped_case)


async def fb_fast_case(bench, checks):
    await bench.write(CTRL, HOLD_ON_LOSS)
    locked = await lock_from_cold(bench, checks)
    if locked is None:
        return
    await bench.cycles(300)
    fast = bench.cycle
    bench.plant.forced_fb = 161e6
    lost = await bench.wait_for("locked", 0, 40)
    checks.check(lost is not None and lost - fast <= loss_limit(161e6 / FREF),
                 f"locked falls {None if lost is None else lost - fast} cycles after fb runs at 161 MHz")
    check_gated_on_loss(bench, checks, lost)
    status = await bench.status()
    checks.check(status["lost_lock"] == 1 and status["cal_done"] == 1, f"lost_lock set ({status})")
    if lost is None:
        return

    # hold_on_loss is set, so the controller parks and waits
    await bench.cycles(2000)
    checks.check(bench.held_throughout("hold", 1, lost + 1), "hold stays on")
    checks.check(not bench.counts_after(fast), "no search while held")
    checks.check(bench.first("locked", 1, lost) is None, "no lock while held")
    checks.check(bench.held_throughout("clk_en", 0, lost), "clk_en stays low while held")

    # a recalibration with fb back in the loop locks again
    bench.plant.forced_fb = None
    restart = bench.cycle
    await bench.write(CTRL, HOLD_ON_LOSS | RECALIBRATE)
    relocked = await bench.wait_for("locked", 1, 3000)
    checks.check(relocked is not None, "recalibrate locks again")
    checks.check(len(bench.counts_after(restart)) == 5, "recalibrate runs the search")


@cocotb.test()
async def fb_161mhz(dut):
    await run_case(dut, "fb_161mhz", fb_fast_case)


async def refused_write_case(bench, checks):
    locked = await lock_from_cold(bench, checks)
    if locked is None:
        return
    before = bench.cycle
    for value in (33, 0, 30, 63, 64 + 32, 255):
        await bench.write(DIVIDE, value)
        status = await bench.status()
        checks.check(status["err_n"] == 1, f"err_n set by n = {value}")
        checks.check(await bench.read(DIVIDE) == 32, f"n stays 32 after n = {value}")
    status = await bench.status()
    checks.check(status["err_n"] == 0, "err_n clears on read")

    # writes that change neither n nor the band leave the loop alone
    await bench.write(DIVIDE, 32)
    await bench.write(BAND, 0)
    await bench.write(CTRL, 0)
    await bench.write(PUMP, 2)
    await bench.cycles(2)
    checks.check(int(bench.dut.icp.value) == 2, "pump code 2 reaches icp")
    checks.check(await bench.read(PUMP) == 2, "pump reads back 2")
    await bench.write(PUMP, 1)
    status = await bench.status()
    checks.check(status["err_n"] == 0, "an accepted write leaves err_n clear")
    await bench.cycles(600)
    checks.check(bench.held_throughout("locked", 1, before), "locked throughout")
    checks.check(bench.held_throughout("hold", 0, before), "hold off throughout")
    checks.check(bench.held_throughout("s", 4, before), "s stays 4")
    checks.check(not bench.counts_after(before), "no search")


@cocotb.test()
async def refused_write(dut):
    await run_case(dut, "refused_write", refused_write_case)


async def change_n_case(bench, checks):
    locked = await lock_from_cold(bench, checks)
    if locked is None:
        return
    await bench.cycles(100)
    written = bench.cycle
    await bench.write(DIVIDE, 31)
    lost = await bench.wait_for("locked", 0, 10)
    checks.check(lost is not None, "locked falls on the change of n")
    check_gated_on_loss(bench, checks, lost)
    checks.check(await bench.read(DIVIDE) == 31, "n reads 31")
    relocked = await bench.wait_for("locked", 1, 3000)
    checks.check(relocked is not None, "locked again at n = 31")
    checks.check(bench.trace[-1]["s"] == 3, f"s = 3, not {bench.trace[-1]['s']}")
    kept = kept_band(bench, written)
    check_search(bench, checks, bench.counts_after(written), 31, kept, "search at n = 31")
    if relocked is not None:
        checks.note(f"lock {relocked - written} cycles after the write")
        await check_locked_state(bench, checks, 31, kept)


@cocotb.test()
async def change_n_while_locked(dut):
    await run_case(dut, "change_n_while_locked", change_n_case)


async def override_case(bench, checks):
    await bench.write(BAND, OVERRIDE | 6)
    locked = await lock_from_cold(bench, checks)
    checks.check(not bench.counts, f"no search with the band overridden: {bench.counts}")
    checks.check(kept_band(bench) == 6, "band 6 from the register")
    if locked is not None:
        check_gated_until_lock(bench, checks, locked)
        await check_locked_state(bench, checks, 32, 6)


@cocotb.test()
async def band_override(dut):
    await run_case(dut, "band_override", override_case)


async def registers_case(bench, checks):
    expected = {CTRL: 0, DIVIDE: 32, BAND: 0, PUMP: 1}
    for address, value in expected.items():
        read = await bench.read(address)
        checks.check(read == value, f"register {address} resets to {value}, reads {read}")
    status = await bench.status()
    checks.check(status == {"locked": 0, "lost_lock": 0, "cal_done": 0, "cal_fail": 0, "err_n": 0, "unused": 0,
                            "band": MIDDLE_BAND}, f"status resets to zero and band {MIDDLE_BAND}, reads {status}")
    out = bench.trace[-1]
    checks.check(out["p"] == 7 and out["s"] == 4 and out["icp"] == 1, f"p, s and icp from reset: {out}")
    checks.check(out["hold"] == 1 and out["vco_enable"] == 0, "hold on and oscillator off while bias_ok is low")
    checks.check(out["band"] == MIDDLE_BAND and out["clk_en"] == 0, f"band {MIDDLE_BAND} and clk_en low from reset")
    await bench.write(CTRL, HOLD_ON_LOSS)
    checks.check(await bench.read(CTRL) == HOLD_ON_LOSS, "hold_on_loss reads back")
    await bench.write(BAND, OVERRIDE | 13)
    checks.check(await bench.read(BAND) == OVERRIDE | 13, "band register reads back override and code 13")
    await bench.write(BAND, 0xE0 | 9)
    checks.check(await bench.read(BAND) == 9, "bits 7 to 5 of the band register are dropped")
    for address in (6, 7):
        checks.check(await bench.read(address) == 0, f"unused address {address} reads zero")


@cocotb.test()
async def registers(dut):
    await run_case(dut, "registers", registers_case)


async def overshoot_case(bench, checks):
    # the monitor reports vtune above the window for 150 cycles after release, longer than the
    # 64 cycles that end a lock and shorter than the 512 that start a retry
    release = await bench.wait_for("hold", 0, 4000)
    checks.check(release is not None, "hold released")
    if release is None:
        return
    band = bench.trace[-1]["band"]
    bench.monitor_override = (False, True)
    await bench.cycles(150)
    bench.monitor_override = None
    locked = await bench.wait_for("locked", 1, 1500)
    checks.check(locked is not None, "locked after the overshoot")
    checks.check(locked is not None and locked - release >= 150 + 256,
                 f"lock {None if locked is None else locked - release} cycles after release, after the overshoot")
    checks.check(bench.held_throughout("band", band, release), "no band step for the overshoot")
    checks.check(bench.held_throughout("hold", 0, release + 1), "no re-park for the overshoot")
    status = await bench.status()
    checks.check(status["lost_lock"] == 0 and status["cal_fail"] == 0, f"no loss or cal_fail ({status})")


@cocotb.test()
async def overshoot_before_lock(dut):
    await run_case(dut, "overshoot_before_lock", overshoot_case)


async def window_loss_case(bench, checks):
    locked = await lock_from_cold(bench, checks)
    if locked is None:
        return

    # the bands drift 120 MHz slower, slowly enough for the loop to follow, so vtune climbs out of the window
    original = bench.plant.bands
    for step in range(1, 601):
        bench.plant.bands = shifted(original, -0.2e6 * step)
        await bench.cycles(1)
        if bench.trace[-1]["locked"] == 0:
            break
    left = bench.first("outside", 1, locked)
    lost = bench.first("locked", 0, locked)
    checks.check(left is not None, "vtune leaves the window")
    checks.check(lost is not None and left is not None and 64 <= lost - left <= 64 + 8,
                 f"locked falls {None if lost is None or left is None else lost - left} cycles after vtune leaves the window")
    status = await bench.status()
    checks.check(status["lost_lock"] == 1, "lost_lock set")
    check_gated_on_loss(bench, checks, lost)
    relocked = await bench.wait_for("locked", 1, 3000)
    checks.check(relocked is not None, "locked again after a new search")
    if relocked is not None:
        before, after = bench.trace[locked]["band"], bench.trace[-1]["band"]
        checks.check(after < before, f"a faster band after the drift: {before} before, {after} after")
        checks.note(f"band {before} before the drift, {after} after")


@cocotb.test()
async def window_loss_while_locked(dut):
    await run_case(dut, "window_loss_while_locked", window_loss_case)
