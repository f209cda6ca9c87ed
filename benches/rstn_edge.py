#!/usr/bin/env python3
# ============================================================================
# rstn_edge.py   RSTN release against the CLK edge rate
# ============================================================================
# RSTN comes out of the reset synchroniser that CLK clocks, so its delay
# behind the CLK pin follows the clock's edge rate and the load on RSTN.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.data import read_table, report
from measure.interface import rise_time, rstn_delays
from measure.waveform import transient_time
from transient import FIRST_EDGE, PERIOD, VREFN, VREFP, VREFX, forced_source, run, simulate

ROOT = Path.cwd()
LEVELS = ["ip/ts_integrator.sp", "ip/ts_modulator.sp"]

# CLK drives: the bitstream bench's own, then a logic clock's
# (name, 0-100 % edge time of the source, series resistance)
DRIVES = (
    ("2000ps", 2e-9,   1e3),
    ("500ps",  0.5e-9, 50.0),
    ("100ps",  0.1e-9, 50.0),
)

# RSTN loads: the bitstream bench's, then one small gate with a short wire
LOADS = (
    ("50ff", 50e-15),
    ("5ff",  5e-15),
)

# CLK starts high and falls before the first rising edge, so that the
# operating point is solved in P1, as in the bitstream bench
CLOCK_START = 0.2e-6

# RST is released 200 ns before the rising edges of cycles 2 and 4, and
# asserted again 200 ns into cycle 3's P1
RESET = ((FIRST_EDGE + 1.8e-6, 0), (FIRST_EDGE + 3.2e-6, 1), (FIRST_EDGE + 3.8e-6, 0))
STOP = FIRST_EDGE + 4.5e-6

# Forced points from just before each CLK edge through the phase edges that
# follow it, and through each edge of RST
WINDOW = (-1.5e-9, 32e-9)


def deck(header, netlist, vdd, rise, series, load, data):
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    levels = [(0.0, vdd)]
    for time, high in RESET:
        levels += [(time, levels[-1][1]), (time + 2e-9, vdd * high)]
    reset = " ".join(f"{time:.9g} {level:.4g}" for time, level in levels)
    edges = [FIRST_EDGE + k * PERIOD / 2 for k in range(int((STOP - FIRST_EDGE) / (PERIOD / 2)) + 1)]
    windows = [(time + WINDOW[0], time + WINDOW[1]) for time in edges + [t for t, _ in RESET]]
    return f"""* RSTN release with {rise * 1e12:.0f} ps CLK edges through {series:g} Ohm, {load * 1e15:g} fF on RSTN
.include {header}
.include {netlist}
{includes}

XMOD  VDDI VSS VINI VREFXI VREFPI VREFNI CLKI RSTI BS RSTN ts_modulator
VDD   VDDA 0 {vdd}
RVDD  VDDA VDDI 1
VSS   VSS 0 0
VCLK  CLKS CLK0 pulse(0 {vdd} {FIRST_EDGE - rise / 2:.9g} {rise:.9g} {rise:.9g} {PERIOD / 2 - rise:.9g} {PERIOD:.9g})
VCLK0 CLK0 0 pwl(0 {vdd} {CLOCK_START:.9g} {vdd} {CLOCK_START + rise:.9g} 0)
RCLK  CLKS CLKI {series:g}
VRST  RSTS 0 pwl({reset})
RRST  RSTS RSTI 1k
VIN   VINS 0 {VREFX}
RIN   VINS VINI 1k
VRX   VRXS 0 {VREFX}
RRX   VRXS VREFXI 1k
VRP   VRPS 0 {VREFP}
RRP   VRPS VREFPI 1k
VRN   VRNS 0 {VREFN}
RRN   VRNS VREFNI 1k
CBS   BS 0 50f
CRSTN RSTN 0 {load:.4g}

* Forced time points
{forced_source(windows, STOP)}

.control
set wr_singlescale
set wr_vecnames
save v(clki) v(rstn)
tran 1n {STOP:.9g} 0 20n
let clk = v(clki)
let rstn = v(rstn)
wrdata {data} clk rstn
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}
    for drive, rise, series in DRIVES:
        for load_name, load in LOADS:
            name = f"{drive}_{load_name}"
            data = f"rstn_{name}.dat"
            simulate(folder, f"rstn_{name}", deck(header, netlist, vdd, rise, series, load, data))
            table = read_table(folder / data, ("clk", "rstn"))
            time = transient_time(table)
            clk, rstn = table.column("clk"), table.column("rstn")
            delays = rstn_delays(time, clk, rstn, vdd / 2, 2)
            figures[f"clk_rise_{name}_ps"] = rise_time(time, clk, vdd, FIRST_EDGE + PERIOD - 0.1e-6) * 1e12
            figures[f"rstn_delay_min_ns_{name}"] = float(np.min(delays)) * 1e9
            figures[f"rstn_delay_max_ns_{name}"] = float(np.max(delays)) * 1e9
    report(figures)


if __name__ == "__main__":
    run(main, "rstn_edge")
