# ============================================================================
# trim.py   Two-point trim and nonlinearity of the sensor
# ============================================================================

import argparse

import numpy as np

from measure.data import MeasureError, ordered, read_table, report, require_range, run

T_LOW           = -40.0       # C
T_HIGH          = 125.0       # C
T_TOLERANCE     = 1e-3        # C
MIN_SLOPE       = 1e-4        # V/K, 0.1 mV/K


def inside_range(temperature):
    return (temperature >= T_LOW - T_TOLERANCE) & (temperature <= T_HIGH + T_TOLERANCE)


def two_point(temperature, vsens):
    v0 = float(np.interp(0.0, temperature, vsens))
    v100 = float(np.interp(100.0, temperature, vsens))
    slope = (v100 - v0) / 100.0

    # A dead sensor would pass as perfectly linear
    if abs(slope) < MIN_SLOPE:
        raise MeasureError(f"slope {slope * 1e3:.4g} mV/K between 0 and 100 C is below 0.1 mV/K")
    return v0, v100, slope


def measure(temperature, vsens):
    temperature, vsens = ordered("temperature", temperature, vsens)
    require_range("temperature", temperature, T_LOW, T_HIGH, T_TOLERANCE)
    v0, v100, slope = two_point(temperature, vsens)

    keep = inside_range(temperature)
    temperature, vsens = temperature[keep], vsens[keep]
    estimate = (vsens - v0) / slope

    return {
        "nonlinearity_c": float(np.max(np.abs(estimate - temperature))),
        "slope_mv_per_k": slope * 1e3,
        "vsens_0_v":      v0,
        "vsens_100_v":    v100,
        "vsens_min_v":    float(np.min(vsens)),
        "vsens_max_v":    float(np.max(vsens)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-point trim error of the sensor output.")
    parser.add_argument("file", help="wrdata file, temperature sweep as its scale")
    parser.add_argument("--column", default="vsens", help="sensor output column (default vsens)")
    args = parser.parse_args(argv)

    table = read_table(args.file, [args.column])
    report(measure(table.scale, table.column(args.column)))


if __name__ == "__main__":
    run(main)
