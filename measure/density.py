# ============================================================================
# density.py   Bitstream density, swing and power of the modulator
# ============================================================================

import argparse

import numpy as np

from measure.data import MeasureError, read_table, report, require_positive, run
from measure.waveform import cycle_edges, transient_time, value_at, window

COLUMNS = ("clk", "bs", "rsti", "o1p", "o1n", "o2p", "o2n", "idd")


def window_bits(table, vdd, cycles):
    # Bit of cycle k is read at CLK rising edge k + 1
    time = transient_time(table)
    edges = cycle_edges(time, table.column("clk"), table.column("rsti"), vdd / 2, cycles)
    return edges, value_at(time, table.column("bs"), edges[1:]) > vdd / 2


def measure(table, vdd, vrefp, vrefn, vrefx, vsens_dc, cs, cdac, ci, cycles):
    time = transient_time(table)
    signal = {name: table.column(name) for name in COLUMNS}
    edges, bits = window_bits(table, vdd, cycles)
    start, stop = edges[0], edges[-1]
    y = np.where(bits, 1.0, -1.0)
    density = float(np.mean(bits))

    # Prediction and the correction by the charge left on integrator 1
    step = vrefp - vrefn
    a1 = cdac / ci
    u = (cs / cdac) * (vsens_dc - vrefx) / step
    predicted = (1 + u) / 2
    x1 = (value_at(time, signal["o1p"], [start, stop]) - value_at(time, signal["o1n"], [start, stop])) / step
    corrected = (1 + (np.sum(y) + (x1[1] - x1[0]) / a1) / cycles) / 2

    # Swings and supply current over the window
    span = {name: window(time, signal[name], start, stop)[1] for name in ("o1p", "o1n", "o2p", "o2n")}
    outputs = np.concatenate(list(span.values()))
    idd_time, idd = window(time, signal["idd"], start, stop)
    mean_idd = np.trapezoid(idd, idd_time) / (stop - start)
    if mean_idd <= 0:
        raise MeasureError(f"mean idd is {mean_idd:g} A, the supply current must be positive")

    return {
        "density":           density,
        "density_predicted": predicted,
        "density_error":     abs(density - predicted),
        "density_corrected": float(corrected),
        "corrected_error":   float(abs(corrected - predicted)),
        "swing1_v":          float(np.max(np.abs(span["o1p"] - span["o1n"])) / 2),
        "swing2_v":          float(np.max(np.abs(span["o2p"] - span["o2n"])) / 2),
        "out_min_v":         float(np.min(outputs)),
        "out_max_v":         float(np.max(outputs)),
        "power_uw":          float(vdd * mean_idd * 1e6),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitstream density of the modulator against its prediction.")
    parser.add_argument("file", help="wrdata file of the transient run")
    parser.add_argument("--vdd", required=True, type=float, help="supply (V)")
    parser.add_argument("--vrefp", required=True, type=float, help="upper reference (V)")
    parser.add_argument("--vrefn", required=True, type=float, help="lower reference (V)")
    parser.add_argument("--vrefx", required=True, type=float, help="sampler reference (V)")
    parser.add_argument("--vsens-dc", required=True, type=float, help="DC output of the sensor (V)")
    parser.add_argument("--cs", required=True, type=float, help="sampling capacitor of integrator 1 (F)")
    parser.add_argument("--cdac", required=True, type=float, help="DAC capacitor of integrator 1 (F)")
    parser.add_argument("--ci", required=True, type=float, help="integrating capacitor of integrator 1 (F)")
    parser.add_argument("--cycles", type=int, default=256, help="clock cycles after reset (default 256)")
    args = parser.parse_args(argv)
    require_positive({"--vdd": args.vdd, "vrefp - vrefn": args.vrefp - args.vrefn, "--cs": args.cs,
                      "--cdac": args.cdac, "--ci": args.ci, "--cycles": args.cycles})

    table = read_table(args.file, COLUMNS)
    report(measure(table, args.vdd, args.vrefp, args.vrefn, args.vrefx, args.vsens_dc,
                   args.cs, args.cdac, args.ci, args.cycles))


if __name__ == "__main__":
    run(main)
