# ============================================================================
# startup.py   Settling of the sensor after a supply ramp
# ============================================================================

import argparse
import math

import numpy as np

from measure.data import MeasureError, read_table, report, run
from measure.waveform import transient_time

BAND            = 0.01        # relative to the final value
MIN_TAIL        = 2e-6        # s, record length after the ramp
SETTLING        = ("vsens", "ibias", "icore")
CURRENTS        = ("ibias", "icore", "ibranch")
SIGNALS         = ("vsens", "ibias", "icore", "ibranch")


def band_entry(time, signal):
    final = signal[-1]
    bound = BAND * abs(final)
    outside = np.flatnonzero(np.abs(signal - final) > bound)
    if not outside.size:
        return time[0]

    # Interpolate the band crossing after the last sample outside
    index = outside[-1]
    edge = final + np.copysign(bound, signal[index] - final)
    fraction = (signal[index] - edge) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling(table, ramp_end):
    time = transient_time(table)
    if time[-1] - ramp_end < MIN_TAIL:
        raise MeasureError(f"{table.path}: record ends {(time[-1] - ramp_end) * 1e6:.3g} us after the ramp, "
                           f"at least {MIN_TAIL * 1e6:g} us needed")

    # A dead circuit must print its currents and fail the current row, not
    # stop the measurement, so a final value of zero or less is kept as it is
    finals = {name: float(table.column(name)[-1]) for name in SIGNALS}
    entry = max(band_entry(time, table.column(name)) for name in SETTLING)
    return max(0.0, entry - ramp_end), finals


def operating_point(name):
    table = read_table(name, ["vsens"], min_rows=1)
    if len(table) != 1:
        raise MeasureError(f"{table.path}: {len(table)} rows, the operating point has exactly 1")
    return float(table.column("vsens")[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of the sensor after fast and slow supply ramps.")
    parser.add_argument("--fast", required=True, help="wrdata file of the fast ramp")
    parser.add_argument("--fast-ramp-end", required=True, type=float, help="end of the fast ramp (s)")
    parser.add_argument("--slow", required=True, help="wrdata file of the slow ramp")
    parser.add_argument("--slow-ramp-end", required=True, type=float, help="end of the slow ramp (s)")
    parser.add_argument("--op", required=True, help="wrdata file of the operating point at the same corner")
    args = parser.parse_args(argv)
    for ramp_end in (args.fast_ramp_end, args.slow_ramp_end):
        if not (math.isfinite(ramp_end) and ramp_end >= 0):
            raise MeasureError(f"ramp end {ramp_end:g} s must be zero or positive")

    vsens_op = operating_point(args.op)
    settle_fast, fast = settling(read_table(args.fast, SIGNALS), args.fast_ramp_end)
    settle_slow, slow = settling(read_table(args.slow, SIGNALS), args.slow_ramp_end)

    least = min(finals[name] for finals in (fast, slow) for name in CURRENTS)
    branch = min(fast["ibranch"], slow["ibranch"])
    error = max(abs(fast["vsens"] - vsens_op), abs(slow["vsens"] - vsens_op))
    report({
        "settle_fast_us":    settle_fast * 1e6,
        "settle_slow_us":    settle_slow * 1e6,
        "least_current_ua":  least * 1e6,
        "branch_current_ua": branch * 1e6,
        "vsens_op_v":        vsens_op,
        "vsens_error_mv":    error * 1e3,
    })


if __name__ == "__main__":
    run(main)
