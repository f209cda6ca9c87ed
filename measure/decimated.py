# ============================================================================
# decimated.py   Two-point trim of the decimated word over temperature
# ============================================================================

import argparse

import numpy as np

from measure.data import MeasureError, ordered, read_table, report, require_range, run
from measure.trim import T_HIGH, T_LOW, T_TOLERANCE, inside_range, two_point

MIN_SLOPE = 1e-4        # density per kelvin; the modulator gives about 2e-3


def measure(temperature, density):
    temperature = np.asarray(temperature, dtype=float)
    density = np.asarray(density, dtype=float)
    if temperature.shape != density.shape or temperature.ndim != 1:
        raise MeasureError(f"{temperature.size} temperatures for {density.size} words")
    if not (np.all(np.isfinite(temperature)) and np.all(np.isfinite(density))):
        raise MeasureError("a temperature or a word is not a finite number")
    if np.any(density < 0) or np.any(density > 1):
        raise MeasureError("a decimated density lies outside 0 to 1")

    temperature, density = ordered("temperature", temperature, density)
    require_range("temperature", temperature, T_LOW, T_HIGH, T_TOLERANCE)

    # A stuck modulator would pass as perfectly linear
    d0 = float(np.interp(0.0, temperature, density))
    d100 = float(np.interp(100.0, temperature, density))
    if abs(d100 - d0) / 100.0 < MIN_SLOPE:
        raise MeasureError(f"density slope {(d100 - d0) / 100.0:.3g} per K between 0 and 100 C "
                           f"is below {MIN_SLOPE:g}")
    d0, d100, slope = two_point(temperature, density)

    keep = inside_range(temperature)
    temperature, density = temperature[keep], density[keep]
    error = (density - d0) / slope - temperature
    worst = int(np.argmax(np.abs(error)))

    return {
        "error_c":          float(abs(error[worst])),
        "error_signed_c":   float(error[worst]),
        "error_at_c":       float(temperature[worst]),
        "slope_per_k":      slope,
        "density_0":        d0,
        "density_100":      d100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-point trim error of the decimated density.")
    parser.add_argument("file", help="table with temperature as its scale")
    parser.add_argument("--column", default="density", help="decimated density column (default density)")
    args = parser.parse_args(argv)

    table = read_table(args.file, [args.column])
    report(measure(table.scale, table.column(args.column)))


if __name__ == "__main__":
    run(main)
