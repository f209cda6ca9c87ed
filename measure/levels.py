# ============================================================================
# levels.py   Common-mode levels of the integrators at the end of reset
# ============================================================================

import numpy as np

from measure.data import MeasureError
from measure.waveform import crossings, transient_time, value_at

COLUMNS = ("rsti", "o1p", "o1n", "o2p", "o2n", "g1cm", "g2cm")
BEFORE  = 10e-9               # s, read ahead of the RSTI fall


def reset_levels(table, vdd, vcmo, vcmi):
    time = transient_time(table)
    signal = {name: table.column(name) for name in COLUMNS}
    ends = crossings(time, signal["rsti"], vdd / 2, rising=False)
    if not ends.size:
        raise MeasureError("rsti never falls through vdd/2, no reset ends in the run")
    at = ends - BEFORE
    if at[0] < time[0]:
        raise MeasureError(f"the reset ending at {ends[0] * 1e6:.4f} us has no data {BEFORE * 1e9:g} ns ahead")

    # Deviation of each level from its target at the end of each reset
    deviation = {
        "o1cm": (value_at(time, signal["o1p"], at) + value_at(time, signal["o1n"], at)) / 2 - vcmo,
        "o2cm": (value_at(time, signal["o2p"], at) + value_at(time, signal["o2n"], at)) / 2 - vcmo,
        "g1cm": value_at(time, signal["g1cm"], at) - vcmi,
        "g2cm": value_at(time, signal["g2cm"], at) - vcmi,
    }

    # The worst reset sets each figure, with its sign
    figures = {}
    for name, values in deviation.items():
        figures[f"reset_{name}_dv"] = float(values[np.argmax(np.abs(values))])
    figures["reset_cm_error_v"] = float(max(abs(value) for value in figures.values()))
    figures["resets"] = float(ends.size)
    return figures
