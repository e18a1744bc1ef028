"""Divider codes and the transistor run's counting and charge measurements."""
import numpy as np
import pytest

from aalis import band_search, loop_runs, measure
from aalis.spice import SimulationError

NODESET = ".nodeset v(xpll.xbias.base)=0.75"


@pytest.mark.parametrize("divide, codes", [(28, (7, 0)), (31, (7, 3)), (32, (7, 4))])
def test_divider_codes_keep_program_at_seven(divide, codes):
    assert loop_runs.divider_codes(divide) == codes
    program, swallow = codes
    assert 4 * program + swallow == divide


@pytest.mark.parametrize("divide", [27, 33, 36])
def test_divider_codes_refuse_a_swallow_count_the_counters_lack(divide):
    with pytest.raises(SimulationError):
        loop_runs.divider_codes(divide)


def test_transistor_deck_sets_p_seven_and_s_four_for_32():
    deck = loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case", nodeset=NODESET)
    levels = {line.split()[0][len("vset_"):]: float(line.split()[-1])
              for line in deck.splitlines() if line.startswith("vset_")}
    assert [levels[name] for name in ("p2", "p1", "p0")] == [1.2, 1.2, 1.2]
    assert [levels[name] for name in ("s2", "s1", "s0")] == [1.2, 0.0, 0.0]


def test_tank_counts_count_cycles_between_fb_edges():
    t = np.linspace(0, 20e-9, 200001)
    tank = np.sin(2 * np.pi * 4e9 * t + 0.3)
    counts = loop_runs.tank_counts(t, tank, np.array([1e-9, 9e-9, 17.25e-9]))
    assert counts.tolist() == [32, 33]


def test_net_charge_takes_sign_and_size_from_the_zero_node():
    t = np.linspace(0, 10e-9, 101)
    zero = 0.6 + 1e-3 * (t > 5e-9)
    assert loop_runs.net_charge(t, zero, 1e-9, 9e-9, 50e-12) == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert loop_runs.net_charge(t, zero[::-1], 1e-9, 9e-9, 50e-12) == pytest.approx(-50e-15, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasurementError):
        loop_runs.net_charge(t, zero, 9e-9, 1e-9, 50e-12)


# step correction of the band runs

def test_step_correction_takes_a_4_ps_run_to_the_tank_it_read():
    free = loop_runs.step_corrected(4.0e9, 0.0, 4e-12)
    assert free - 4.0e9 == pytest.approx(3.37e6, abs=0.05e6)
    assert loop_runs.step_corrected(4.0e9, 1e-12, 4e-12) - 4.0e9 == pytest.approx(3.16e6, abs=0.05e6)
    assert loop_runs.step_corrected(free, 4e-12, 0.0) == pytest.approx(4.0e9, abs=2e3)


def test_step_correction_matches_a_1_and_a_2_ps_start_up_run():
    # tt start-up runs at vtune 0.5214 V read 4000.79 MHz at 1 ps and 4000.15 MHz at 2 ps
    assert loop_runs.step_corrected(4000.79e6, 2e-12, 1e-12) == pytest.approx(4000.15e6, abs=0.05e6)
    assert loop_runs.step_corrected(4000.15e6, 1e-12, 2e-12) == pytest.approx(4000.79e6, abs=0.05e6)


def test_step_correction_refuses_a_negative_step():
    with pytest.raises(measure.MeasurementError):
        loop_runs.step_corrected(4e9, -1e-12, 4e-12)


# band search on the bands it reads

def test_parked_bands_run_each_band_once_and_only_at_vdd_half():
    runs = []
    bands = loop_runs.ParkedBands(lambda code: runs.append(code) or 3.8e9 + 50e6 * code, 1.2)
    assert bands.at(3, 0.6) == pytest.approx(3.95e9)
    assert bands.at(3, 0.6) == pytest.approx(3.95e9)
    assert runs == [3]
    with pytest.raises(measure.MeasurementError):
        bands.at(3, 0.5)


@pytest.mark.parametrize("offset", [-3.0e6, 0.0, 21e6, 330e6, -290e6])
def test_parked_bands_keep_the_band_the_whole_table_keeps(offset):
    vtune = np.linspace(0.25, 0.95, 3)
    table = np.array([[4.34e9 + offset - 45e6 * code + 150e6 * (v - 0.6) for v in vtune] for code in range(16)])
    whole = band_search.search(band_search.Bands(vtune, table), 1.2, 4e9)
    runs = []
    parked = loop_runs.ParkedBands(lambda code: runs.append(code) or table[code, 1], 1.2)
    assert band_search.search(parked, 1.2, 4e9) == whole
    assert len(runs) < 16


# reference buffer delay

def test_reference_delay_reads_the_mid_swing_crossing_after_the_source_edge():
    t = np.linspace(0, 2e-9, 2001)
    ref = np.clip((t - 1.05e-9) / 80e-12, 0, 1) * 1.2
    assert loop_runs.reference_delay(t, ref, 1.2, 1e-9) == pytest.approx(90e-12, abs=0.5e-12)
    with pytest.raises(measure.MeasurementError):
        loop_runs.reference_delay(t, np.zeros_like(t), 1.2, 1e-9)


def test_reference_delay_deck_drives_the_detector_from_the_kit_buffer():
    deck = loop_runs.reference_delay_deck(1.2, 1e-9, 2e-9, 1e-12)
    assert "sg13g2_buf_4" in deck and "xpfd vdd 0 ref fb" in deck
    assert "wrdata reference_delay.dat v(ref)" in deck


def test_edge_source_refuses_edges_it_cannot_draw():
    with pytest.raises(SimulationError):
        loop_runs.edge_source("ref", [1e-9, 3e-9], 8e-9, 1.2)
    with pytest.raises(SimulationError):
        loop_runs.edge_source("ref", [0.0], 8e-9, 1.2)


# start-up runs

def start_up_run(fb_edges, settle=3e-9, stop=15e-9, pulses=(), dn_start=0.0, offset=0.5e6):
    """Tank settling to 4 GHz plus offset by settle, fb rising over 100 ps at each of fb_edges; dn
    set 250 ps after the first edge unless a pulse (start, stop) of both sources clears it."""
    t = np.arange(0, stop, 0.5e-12)
    goal = 4e9 + offset
    frequency = np.where(t < settle, goal - 100e6 * (1 - t / settle) ** 2, goal)
    tank = np.sin(2 * np.pi * np.cumsum(frequency) * 0.5e-12)
    fb = np.zeros_like(t)
    for edge in fb_edges:
        fb = np.maximum(fb, np.clip((t - edge) / 100e-12 + 0.5, 0, 1) * 1.2 * (t < edge + 2e-9))
    up = np.zeros_like(t)
    down = np.where(t >= fb_edges[0] + 250e-12, 1.2, dn_start)
    for start, end in pulses:
        inside = (t >= start) & (t < end)
        up[inside] = 1.2
        down[inside] = 1.2
        down[t >= end] = 0.0
        later = [edge for edge in fb_edges if edge > end]
        if later:
            down[t >= later[0] + 250e-12] = 1.2
    return t, fb, tank, up, down


def read(run, cleared=()):
    return loop_runs.read_start_up(*run, 1.2, 2e-9, 1e6, cleared)


def test_start_up_reads_the_settled_frequency_before_the_first_fb_edge():
    reading = read(start_up_run([6.7e-9]))
    assert reading.early is None
    assert reading.first == pytest.approx(6.7e-9, abs=1e-12)
    assert reading.frequency == pytest.approx(4.0005e9, abs=0.05e6)
    assert reading.rise == pytest.approx(60e-12, abs=1e-12)


def test_start_up_returns_an_fb_edge_before_the_oscillator_settled_as_early():
    reading = read(start_up_run([3.5e-9, 11.5e-9]))
    assert reading.early == pytest.approx(3.5e-9, abs=1e-12)
    assert reading.first is None


def test_start_up_reads_past_a_cleared_early_edge():
    run = start_up_run([3.5e-9, 11.5e-9], pulses=[(3.75e-9, 3.95e-9)], offset=-3e6)
    reading = read(run, cleared=(3.5e-9,))
    assert reading.first == pytest.approx(11.5e-9, abs=1e-12)
    assert reading.frequency == pytest.approx(3.997e9, abs=0.05e6)


def test_start_up_returns_a_second_early_edge_after_a_cleared_one():
    run = start_up_run([1.0e-9, 3.5e-9, 11.5e-9], pulses=[(1.25e-9, 1.45e-9)])
    assert read(run, cleared=(1.0e-9,)).early == pytest.approx(3.5e-9, abs=1e-12)
    run = start_up_run([1.0e-9, 3.5e-9, 11.5e-9], pulses=[(1.25e-9, 1.45e-9), (3.75e-9, 3.95e-9)])
    reading = read(run, cleared=(1.0e-9, 3.5e-9))
    assert reading.first == pytest.approx(11.5e-9, abs=1e-12)


def test_start_up_fails_when_the_early_edge_does_not_repeat():
    run = start_up_run([3.5e-9, 11.5e-9], pulses=[(3.75e-9, 3.95e-9)])
    with pytest.raises(SimulationError):
        read(run, cleared=(3.2e-9,))


def test_start_up_does_not_read_a_span_with_a_pump_source_on():
    run = start_up_run([9.5e-9], pulses=[(8.0e-9, 8.2e-9)])
    assert read(run).early == pytest.approx(9.5e-9, abs=1e-12)


def test_start_up_fails_without_an_fb_edge_or_with_the_detector_set():
    t, fb, tank, up, down = start_up_run([6.7e-9])
    with pytest.raises(SimulationError):
        loop_runs.read_start_up(t, np.zeros_like(fb), tank, up, np.zeros_like(down), 1.2, 2e-9, 1e6)
    with pytest.raises(SimulationError):
        read(start_up_run([6.7e-9], dn_start=1.2))


def test_loop_decks_print_time_to_twelve_digits():
    oscillator = loop_runs.Oscillator(np.array([0.25, 0.95]), np.array([3.9e9, 4.1e9]), 32)
    decks = [loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case", nodeset=NODESET),
             loop_runs.settling_deck(oscillator, 1.2, 0.6, 2, nodeset=NODESET),
             loop_runs.reference_delay_deck(1.2, 1e-9, 2e-9, 1e-12)]
    for deck in decks:
        assert deck.index("set numdgt=12") < deck.index("wrdata")


@pytest.mark.parametrize("code, levels", [(1, (0.0, 1.2)), (2, (1.2, 0.0))])
def test_loop_decks_set_the_pump_code_they_are_given(code, levels):
    oscillator = loop_runs.Oscillator(np.array([0.25, 0.95]), np.array([3.9e9, 4.1e9]), 32)
    for deck in (loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case", nodeset=NODESET, code=code),
                 loop_runs.settling_deck(oscillator, 1.2, 0.6, 2, nodeset=NODESET, code=code)):
        set_levels = {line.split()[0][len("vset_"):]: float(line.split()[-1])
                      for line in deck.splitlines() if line.startswith("vset_")}
        assert (set_levels["icp1"], set_levels["icp0"]) == levels


def test_loop_decks_seed_the_bias_cell_first_and_refuse_a_missing_seed():
    deck = loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case", nodeset=NODESET)
    assert NODESET in deck.splitlines()
    with pytest.raises(SimulationError):
        loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case")
    held = loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case", attempt=1, nodeset=NODESET)
    assert ".ic v(xpll.xbias.base)=0.75" in held.splitlines()
    free = loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 1e-9, "case", attempt=2)
    assert "xbias" not in "".join(line for line in free.splitlines() if line.startswith((".ic", ".nodeset")))


# the start-up run's operating point as the transistor run's seed

SEED_CELLS = """
.subckt stage vdd vss in out
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u
xrload vdd out vss rppd w=1u l=2u
xrtop vdd tap vss rppd w=1u l=2u
xrbottom tap vss vss rppd w=1u l=2u
.ends
.subckt chain vdd vss in out
xfirst vdd vss in middle stage
xsecond vdd vss middle out stage
xq out middle
+ emitter vss npn13G2 nx=1
.ends
"""

SEED_TOP = """* case
vvdd vdd 0 1.2
xrin src in 0 rppd w=1u l=2u
xchain vdd 0 in out chain
"""

SEED_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
src                                        0.6
in                                         0.6
xchain.middle                         0.412345678
xchain.xfirst.tap                          0.6
xchain.xsecond.tap                         0.6
xchain.emitter                            0.01
out                                        0.3
vvdd#branch                          -0.000123

 Reference value :  0.00000e+00
"""


def test_operating_point_reads_node_voltages_and_leaves_out_branches():
    voltages = loop_runs.operating_point(SEED_LOG)
    assert voltages["xchain.middle"] == pytest.approx(0.412345678)
    assert "vvdd#branch" not in voltages and len(voltages) == 8


def test_operating_point_fails_without_its_table():
    with pytest.raises(SimulationError):
        loop_runs.operating_point("Circuit: * case\nno table here\n")


def test_transistor_nodes_follow_ports_through_two_levels():
    nodes = loop_runs.transistor_nodes([SEED_CELLS], SEED_TOP)
    assert nodes == {"in", "xchain.middle", "out", "xchain.emitter"}


def test_whole_nodeset_leaves_out_nodes_that_reach_only_resistors():
    line = loop_runs.whole_nodeset(SEED_LOG, [SEED_CELLS], SEED_TOP)
    assert line == ".nodeset v(in)=0.6 v(out)=0.3 v(xchain.emitter)=0.01 v(xchain.middle)=0.412346"
    assert "tap" not in line and "src" not in line and "v(vdd)" not in line


def test_a_start_up_deck_pauses_at_the_fb_edge_it_waits_for():
    deck = loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 15e-9, "start_up_0", pause_after=0.0,
                                     nodeset=".nodeset v(xpll.xbias.base)=0.75")
    lines = deck.splitlines()
    stop = lines.index("stop when time gt 0.000000e+00 when v(fb) gt 1.0800")
    assert lines[stop + 1].startswith("tran ")
    assert not any(line.startswith("stop") for line in loop_runs.transistor_deck(
        1.2, 0.6, 2, 32, [], 15e-9, "transistor", nodeset=".nodeset v(xpll.xbias.base)=0.75").splitlines())


def test_a_paused_run_must_end_on_an_fb_edge():
    t = np.array([0.0, 7e-9, 7.2e-9])
    loop_runs.paused_at_fb(t, np.array([0.0, 0.5, 1.09]), 1.2, 15e-9)
    loop_runs.paused_at_fb(np.array([0.0, 15e-9]), np.array([0.0, 0.0]), 1.2, 15e-9)
    with pytest.raises(SimulationError):
        loop_runs.paused_at_fb(t, np.array([0.0, 0.5, 0.3]), 1.2, 15e-9)


def test_the_whole_seed_leaves_the_bias_nodes_to_their_attempt():
    bias = ".nodeset v(xpll.xbias.base)=0.75 v(xpll.xbias.tap)=1.1"
    deck = loop_runs.transistor_deck(1.2, 0.6, 2, 32, [], 15e-9, "transistor", attempt=1, nodeset=bias,
                                     whole=".nodeset v(xpll.xbias.base)=0.76 v(xpll.fb)=0 v(xpll.vctrl)=0.6")
    lines = deck.splitlines()
    assert ".ic v(xpll.xbias.base)=0.75 v(xpll.xbias.tap)=1.1" in lines
    assert ".nodeset v(xpll.fb)=0 v(xpll.vctrl)=0.6" in lines
