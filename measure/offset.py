# ============================================================================
# offset.py   Density shift from integrator 1 drift
# ============================================================================

import argparse

from measure.data import read_table, report, require_positive, run
from measure.waveform import cycle_edges, transient_time, value_at

COLUMNS = ("clk", "rsti", "o1p", "o1n")


def measure(table, vdd, vrefp, vrefn, a1, cycles):
    time = transient_time(table)
    edges = cycle_edges(time, table.column("clk"), table.column("rsti"), vdd / 2, cycles)
    ends = [edges[0], edges[-1]]

    # With a balanced D pattern and VSENS at VREFX an ideal x1 returns to its start
    x1 = (value_at(time, table.column("o1p"), ends) - value_at(time, table.column("o1n"), ends)) / (vrefp - vrefn)
    drift = float(x1[1] - x1[0])

    return {
        "x1_drift":      drift,
        "density_shift": abs(drift) / (2 * a1 * cycles),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Density shift that the drift of integrator 1 is worth.")
    parser.add_argument("file", help="wrdata file of the transient run")
    parser.add_argument("--vrefp", required=True, type=float, help="upper reference (V)")
    parser.add_argument("--vrefn", required=True, type=float, help="lower reference (V)")
    parser.add_argument("--a1", required=True, type=float, help="Cdac1/Ci1")
    parser.add_argument("--cycles", type=int, default=16, help="clock cycles after reset (default 16)")
    parser.add_argument("--vdd", required=True, type=float, help="supply (V)")
    args = parser.parse_args(argv)
    require_positive({"--vdd": args.vdd, "vrefp - vrefn": args.vrefp - args.vrefn, "--a1": args.a1,
                      "--cycles": args.cycles})

    table = read_table(args.file, COLUMNS)
    report(measure(table, args.vdd, args.vrefp, args.vrefn, args.a1, args.cycles))


if __name__ == "__main__":
    run(main)
