# ============================================================================
# waveform.py   Edges, sampling and windows of transient data
# ============================================================================

import numpy as np

from measure.data import MeasureError

EDGE_TOLERANCE  = 20e-9       # s, reset release to its CLK edge


def transient_time(table):
    time = table.scale
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: time runs backwards")
    return time


def crossings(time, signal, level, rising=True):
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, at):
    return np.interp(at, time, signal)


def window(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]])
    return times, values


def cycle_edges(time, clk, rsti, level, cycles):
    falls = crossings(time, rsti, level, rising=False)
    if not falls.size:
        raise MeasureError("rsti never falls through vdd/2, the reset is not released")
    release = falls[0]

    # rsti falls a few ns after the CLK edge that releases it
    rises = crossings(time, clk, level, rising=True)
    later = np.flatnonzero(rises >= release - EDGE_TOLERANCE)
    if not later.size or rises[later[0]] > release + EDGE_TOLERANCE:
        raise MeasureError(f"no CLK rising edge within 20 ns of the reset release at {release * 1e6:.4f} us")

    edges = rises[later[0]:later[0] + cycles + 1]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size - 1} CLK cycles follow the reset release, {cycles} needed")

    again = crossings(time, rsti, level, rising=True)
    if np.any((again > release) & (again <= edges[-1])):
        raise MeasureError("rsti rises again inside the measured cycles")
    return edges
