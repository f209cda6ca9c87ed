# ============================================================================
# interface.py   Edges of CLK, RSTN and BS at the decimator
# ============================================================================

import numpy as np

from measure.data import MeasureError
from measure.waveform import crossings


def transitions(time, signal, level):
    # Times at which the signal crosses the level, and the level after each
    high = signal >= level
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), high[index + 1]


# ----------------------------------------------------------------------------
# Playback of the decimator's inputs
# ----------------------------------------------------------------------------

def playback(time, clk, rstn, bs, level):
    # Rows of (time, clk, rst_n, bs), each giving all three levels from its
    # time on, starting with the levels at the first sample
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("playback needs a time axis that runs forwards")
    signals = (clk, rstn, bs)
    state = [int(signal[0] >= level) for signal in signals]
    changes = []
    for position, signal in enumerate(signals):
        times, levels = transitions(time, signal, level)
        changes += [(float(at), position, int(high)) for at, high in zip(times, levels)]
    changes.sort()

    rows = [[float(time[0]), *state]]
    for at, position, high in changes:
        state[position] = high
        if at == rows[-1][0]:
            rows[-1] = [at, *state]
        else:
            rows.append([at, *state])
    return rows


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def rstn_delays(time, clk, rstn, level, releases):
    # Each release of RSTN against the CLK rising edge nearest to it, signed,
    # so that a release just before its edge reads negative
    released = crossings(time, rstn, level)
    if released.size != releases:
        raise MeasureError(f"RSTN is released {released.size} times, {releases} expected")
    rises = crossings(time, clk, level)
    if not rises.size:
        raise MeasureError("CLK never rises")
    nearest = np.argmin(np.abs(released[:, None] - rises[None, :]), axis=1)
    return released - rises[nearest]


def bs_delays(time, clk, bs, level, start, stop):
    # Latest BS transition after each CLK fall, over the falls from the last
    # one before start to the last one before stop. A transition while CLK
    # is high reads as a delay of more than half a period.
    falls = crossings(time, clk, level, rising=False)
    first = np.flatnonzero(falls < start)
    if not first.size:
        raise MeasureError(f"CLK does not fall before {start * 1e6:.4f} us")
    last = np.flatnonzero(falls < stop)[-1]
    if last + 1 >= falls.size:
        raise MeasureError(f"CLK does not fall again after {falls[last] * 1e6:.4f} us")
    falls = falls[first[-1]:last + 2]

    changes, _ = transitions(time, bs, level)
    changes = changes[(changes >= falls[0]) & (changes < falls[-1])]
    if not changes.size:
        raise MeasureError(f"BS never changes from {falls[0] * 1e6:.4f} to {falls[-1] * 1e6:.4f} us")
    cycle = np.searchsorted(falls, changes, side="right") - 1
    delays = changes - falls[cycle]
    latest = np.full(falls.size - 1, -np.inf)
    np.maximum.at(latest, cycle, delays)
    return latest[np.isfinite(latest)]


def rise_time(time, clk, vdd, start):
    # 10 to 90 % of the first rising edge of CLK that starts after start
    crossings_at = []
    for fraction in (0.1, 0.9):
        times = crossings(time, clk, fraction * vdd)
        times = times[times >= (crossings_at[-1] if crossings_at else start)]
        if not times.size:
            raise MeasureError(f"CLK does not rise through {fraction:.0%} of VDD after {start * 1e6:.4f} us")
        crossings_at.append(times[0])
    return crossings_at[1] - crossings_at[0]


def measure(time, clk, rstn, bs, level, start, stop, releases=2):
    rstn = rstn_delays(time, clk, rstn, level, releases)
    bs = bs_delays(time, clk, bs, level, start, stop)
    return {
        "rstn_delay_min_ns": float(np.min(rstn)) * 1e9,
        "rstn_delay_max_ns": float(np.max(rstn)) * 1e9,
        "bs_delay_ns":       float(np.max(bs)) * 1e9,
    }
