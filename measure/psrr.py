# ============================================================================
# psrr.py   Supply rejection of the sensor from AC runs
# ============================================================================

import argparse

import numpy as np

from measure.data import MeasureError, ordered, read_table, report, run

F_START_MAX     = 10.0        # Hz, latest allowed first point
F_BAND          = 1e6         # Hz
F_TOLERANCE     = 1e-9        # relative


def psrr_curve(table, column):
    frequency, gain = ordered(f"{table.path}: frequency", table.scale, table.column(column))
    if frequency[0] <= 0:
        raise MeasureError(f"{table.path}: frequency must be positive")
    if np.any(gain <= 0):
        raise MeasureError(f"{table.path}: {column} must be a positive magnitude")

    if frequency[0] > F_START_MAX * (1 + F_TOLERANCE):
        raise MeasureError(f"{table.path}: sweep starts at {frequency[0]:g} Hz, above {F_START_MAX:g} Hz")
    if frequency[-1] < F_BAND * (1 - F_TOLERANCE):
        raise MeasureError(f"{table.path}: sweep ends at {frequency[-1]:g} Hz, below {F_BAND:g} Hz")
    return frequency, -20 * np.log10(gain)


def at_frequency(frequency, psrr, target):
    return float(np.interp(np.log10(target), np.log10(frequency), psrr))


def measure(curves):
    worst, worst_frequency, at_band, at_dc = np.inf, None, np.inf, np.inf
    for frequency, psrr in curves:
        # Band up to F_BAND inclusive, with the interpolated point at F_BAND
        keep = frequency <= F_BAND * (1 + F_TOLERANCE)
        band_psrr = np.append(psrr[keep], at_frequency(frequency, psrr, F_BAND))
        band_frequency = np.append(frequency[keep], F_BAND)

        index = int(np.argmin(band_psrr))
        if band_psrr[index] < worst:
            worst, worst_frequency = float(band_psrr[index]), float(band_frequency[index])
        at_band = min(at_band, band_psrr[-1])
        at_dc = min(at_dc, float(psrr[0]))

    return {
        "psrr_min_db":  worst,
        "psrr_1mhz_db": at_band,
        "psrr_dc_db":   at_dc,
        "f_worst_hz":   worst_frequency,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least supply rejection over one or more AC runs.")
    parser.add_argument("files", nargs="+", help="wrdata files, one per temperature, frequency as the scale")
    parser.add_argument("--column", default="gain", help="column of |v(vsens)/v(vdd)| (default gain)")
    args = parser.parse_args(argv)

    curves = [psrr_curve(read_table(name, [args.column]), args.column) for name in args.files]
    report(measure(curves))


if __name__ == "__main__":
    run(main)
