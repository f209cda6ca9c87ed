# ============================================================================
# test_interface.py   Edges of CLK, RSTN and BS at the decimator
# ============================================================================

import numpy as np
import pytest

from measure import interface
from measure.data import MeasureError

VDD    = 1.2
LEVEL  = VDD / 2
PERIOD = 1e-6
FIRST  = 0.5e-6
RAMP   = 2e-9
CYCLES = 20
NS     = 1e-9


def rise(cycle):
    return FIRST + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2


def digital(changes, initial=0):
    # Vertices of a signal whose ramps are centred on the given times
    vertices = [(0.0, initial * VDD)]
    level = initial
    for time, new in sorted(changes):
        vertices += [(time - RAMP / 2, level * VDD), (time + RAMP / 2, new * VDD)]
        level = new
    vertices.append((rise(CYCLES + 2), level * VDD))
    return vertices


def sample(*signals):
    # Every vertex on one time axis, so that interpolation is exact
    time = np.unique(np.concatenate([[vertex[0] for vertex in signal] for signal in signals]))
    return time, [np.interp(time, *zip(*signal)) for signal in signals]


def clock():
    changes = []
    for cycle in range(CYCLES + 1):
        changes += [(rise(cycle), 1), (fall(cycle), 0)]
    return digital(changes)


def reset(*releases):
    # Low from the start, asserted again 300 ns before each later release
    changes = [(releases[0], 1)]
    for release in releases[1:]:
        changes += [(release - 300 * NS, 0), (release, 1)]
    return digital(changes)


# ----------------------------------------------------------------------------
# Transitions and playback
# ----------------------------------------------------------------------------

def test_transitions_at_mid_ramp_with_their_direction():
    time, (signal,) = sample(digital([(3e-6, 1), (5.25e-6, 0)]))
    times, high = interface.transitions(time, signal, LEVEL)
    assert times == pytest.approx([3e-6, 5.25e-6], abs=1e-15)
    assert list(high) == [True, False]


def test_playback_rows_hold_every_level_from_their_time():
    time, (clk, rstn, bs) = sample(digital([(1e-6, 1), (2e-6, 0)]), digital([(1.5e-6, 1)]),
                                   digital([(1.5e-6, 1), (2.2e-6, 0)], initial=1))
    rows = interface.playback(time, clk, rstn, bs, LEVEL)
    assert [row[1:] for row in rows] == [[0, 0, 1], [1, 0, 1], [1, 1, 1], [0, 1, 1], [0, 1, 0]]
    assert [row[0] for row in rows] == pytest.approx([0, 1e-6, 1.5e-6, 2e-6, 2.2e-6], abs=1e-15)


def test_playback_merges_changes_at_one_time():
    time, (clk, rstn, bs) = sample(digital([(1e-6, 1)]), digital([(1e-6, 1)]), digital([(3e-6, 1)]))
    rows = interface.playback(time, clk, rstn, bs, LEVEL)
    assert [row[1:] for row in rows] == [[0, 0, 0], [1, 1, 0], [1, 1, 1]]


def test_playback_needs_time_forwards():
    time = np.array([0.0, 2e-9, 1e-9])
    with pytest.raises(MeasureError, match="forwards"):
        interface.playback(time, time, time, time, LEVEL)


# ----------------------------------------------------------------------------
# RSTN release
# ----------------------------------------------------------------------------

def rstn_delays(*releases, count=None):
    time, (clk, rstn) = sample(clock(), reset(*releases))
    return interface.rstn_delays(time, clk, rstn, LEVEL, count or len(releases))


@pytest.mark.parametrize("first, second", [(1.0, 2.5), (2.5, 1.0)])
def test_rstn_delay_after_each_rising_edge(first, second):
    delays = rstn_delays(rise(3) + first * NS, rise(9) + second * NS)
    assert delays / NS == pytest.approx([first, second], abs=1e-6)


def test_rstn_release_before_its_edge_reads_negative():
    assert rstn_delays(rise(3) - 3 * NS) / NS == pytest.approx([-3.0], abs=1e-6)


def test_rstn_release_after_a_falling_edge_is_far_from_every_rising_edge():
    assert rstn_delays(fall(3) + 1 * NS) / NS == pytest.approx([-499.0], abs=1e-6)


@pytest.mark.parametrize("releases, count", [((2e-6 + 1 * NS,), 2), ((rise(2) + NS, rise(5) + NS, rise(8) + NS), 2)])
def test_rstn_release_count_must_match(releases, count):
    with pytest.raises(MeasureError, match="released"):
        rstn_delays(*releases, count=count)


def test_rstn_without_clock_fails():
    time, (clk, rstn) = sample(digital([]), reset(rise(3) + NS))
    with pytest.raises(MeasureError, match="CLK never rises"):
        interface.rstn_delays(time, clk, rstn, LEVEL, 1)


# ----------------------------------------------------------------------------
# CLK rise time
# ----------------------------------------------------------------------------

def ramps(*edges):
    # Rising ramps of the given lengths at rise(1), rise(2) and so on, each
    # falling again 100 ns later
    vertices = [(0.0, 0.0)]
    for cycle, length in enumerate(edges, 1):
        vertices += [(rise(cycle), 0.0), (rise(cycle) + length, VDD),
                     (rise(cycle) + 100 * NS, VDD), (rise(cycle) + 101 * NS, 0.0)]
    vertices.append((rise(len(edges) + 2), 0.0))
    return vertices


def test_rise_time_is_80_percent_of_a_linear_ramp():
    time, (clk,) = sample(ramps(2 * NS))
    assert interface.rise_time(time, clk, VDD, 0.0) / NS == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.0, 0.1), (0.1, 2.0)])
def test_rise_time_takes_the_first_edge_after_start(first, second):
    time, (clk,) = sample(ramps(first * NS, second * NS))
    assert interface.rise_time(time, clk, VDD, 0.0) / NS == pytest.approx(0.8 * first, abs=1e-6)
    assert interface.rise_time(time, clk, VDD, rise(2) - 10 * NS) / NS == pytest.approx(0.8 * second, abs=1e-6)


def test_rise_time_skips_an_edge_under_way_at_start():
    time, (clk,) = sample(ramps(4 * NS, 1 * NS))
    assert interface.rise_time(time, clk, VDD, rise(1) + 2 * NS) / NS == pytest.approx(0.8, abs=1e-6)


def test_rise_time_without_a_later_edge_fails():
    time, (clk,) = sample(ramps(2 * NS))
    with pytest.raises(MeasureError, match="does not rise"):
        interface.rise_time(time, clk, VDD, rise(1) + 10 * NS)


# ----------------------------------------------------------------------------
# BS valid after CLK falls
# ----------------------------------------------------------------------------

START, STOP = rise(4), rise(16)


def bs_delays(*changes, start=START, stop=STOP):
    level, edges = 0, []
    for time in sorted(changes):
        level = 1 - level
        edges.append((time, level))
    time, (clk, bs) = sample(clock(), digital(edges))
    return interface.bs_delays(time, clk, bs, LEVEL, start, stop)


@pytest.mark.parametrize("first, second", [(20, 120), (120, 20)])
def test_bs_delay_of_each_cycle(first, second):
    delays = bs_delays(fall(6) + first * NS, fall(10) + second * NS)
    assert delays / NS == pytest.approx([first, second], abs=1e-6)


@pytest.mark.parametrize("first, second", [(10, 40), (40, 10)])
def test_bs_delay_takes_the_latest_change_in_a_cycle(first, second):
    delays = bs_delays(fall(6) + first * NS, fall(6) + second * NS)
    assert delays / NS == pytest.approx([40], abs=1e-6)


@pytest.mark.parametrize("change, delay", [
    (rise(7) + 20 * NS, 520),      # after the rising edge
    (fall(7) - 1 * NS, 999),       # just before its falling edge
    (rise(4) + 5 * NS, 505),       # CLK high in the first cycle of the window
])
def test_bs_change_while_clk_high_reads_late(change, delay):
    assert bs_delays(change) / NS == pytest.approx([delay], abs=1e-6)


def test_bs_changes_outside_the_window_are_left_out():
    delays = bs_delays(rise(2) + 200 * NS, fall(8) + 30 * NS, fall(16) + 300 * NS)
    assert delays / NS == pytest.approx([30], abs=1e-6)


@pytest.mark.parametrize("changes, start, stop, match", [
    ((), START, STOP, "never changes"),
    ((fall(6) + 20 * NS,), rise(0) - 100 * NS, STOP, "does not fall before"),
    ((fall(6) + 20 * NS,), START, rise(CYCLES + 1), "does not fall again"),
])
def test_bs_delay_needs_changes_and_edges(changes, start, stop, match):
    with pytest.raises(MeasureError, match=match):
        bs_delays(*changes, start=start, stop=stop)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.8, 1.3), (1.3, 0.8)])
def test_figures_in_nanoseconds(first, second):
    time, (clk, rstn, bs) = sample(clock(), reset(rise(1) + first * NS, rise(3) + second * NS),
                                   digital([(fall(6) + 25 * NS, 1), (fall(9) + 12 * NS, 0)]))
    figures = interface.measure(time, clk, rstn, bs, LEVEL, START, STOP)
    assert figures == pytest.approx({"rstn_delay_min_ns": 0.8, "rstn_delay_max_ns": 1.3, "bs_delay_ns": 25},
                                    abs=1e-6)
