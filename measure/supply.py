# ============================================================================
# supply.py   Sensor output shift over the supply range
# ============================================================================

import argparse
import math
from typing import NamedTuple

import numpy as np

from measure.data import MeasureError, ordered, read_table, report, require_range, run
from measure.trim import T_HIGH, T_LOW, T_TOLERANCE, inside_range, two_point


class Curve(NamedTuple):
    millivolts: int
    vdd: float
    temperature: np.ndarray
    vsens: np.ndarray


def supply_curves(temperature, vdd, vsens):
    keys = np.round(vdd * 1e3).astype(int)
    curves = []
    for key in np.unique(keys):
        member = keys == key
        label = f"temperature at vdd = {key / 1e3:g} V"
        sweep, output = ordered(label, temperature[member], vsens[member])
        require_range(label, sweep, T_LOW, T_HIGH, T_TOLERANCE)
        curves.append(Curve(int(key), float(np.mean(vdd[member])), sweep, output))

    if len(curves) < 2:
        raise MeasureError("the grid holds a single supply value, at least 2 needed")
    return curves


def measure(temperature, vdd, vsens):
    curves = supply_curves(temperature, vdd, vsens)
    supplies = np.array([curve.vdd for curve in curves])

    # Slope at the middle supply, the lower one on a tie
    keys = np.array([curve.millivolts for curve in curves])
    middle = curves[int(np.argmin(np.abs(2 * keys - keys.min() - keys.max())))]
    _, _, slope = two_point(middle.temperature, middle.vsens)

    # Spread over supplies on a common temperature grid
    grid = np.unique(np.concatenate([curve.temperature for curve in curves]))
    grid = grid[inside_range(grid)]
    outputs = np.array([np.interp(grid, curve.temperature, curve.vsens) for curve in curves])
    shift = float(np.max(outputs.max(axis=0) - outputs.min(axis=0)))

    if shift <= 0:
        raise MeasureError("vsens does not move with vdd, check that the supply is swept")

    return {
        "shift_c":        shift / abs(slope),
        "shift_mv":       shift * 1e3,
        "slope_mv_per_k": slope * 1e3,
        "psrr_dc_db":     20 * math.log10((supplies.max() - supplies.min()) / shift),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply shift of the sensor output, referred to temperature.")
    parser.add_argument("file", help="wrdata file, temperature sweep as its scale")
    parser.add_argument("--column", default="vsens", help="sensor output column (default vsens)")
    parser.add_argument("--supply-column", default="vdd", help="supply column (default vdd)")
    args = parser.parse_args(argv)

    table = read_table(args.file, [args.supply_column, args.column])
    report(measure(table.scale, table.column(args.supply_column), table.column(args.column)))


if __name__ == "__main__":
    run(main)
