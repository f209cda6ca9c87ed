#!/usr/bin/env python3
# ============================================================================
# bitstream.py   Whole IP from reset for 256 cycles, transistors
# ============================================================================
# Runs at each corner from the project root, with the kit header and the leaf
# cells that signoff writes. A first short run finds a cycle in which D is
# high; the measured run then asserts RST while D = 1, so the forced D = 0 of
# the first cycle after release is exercised from the wrong state. The
# decimator then runs in Icarus on the edges of CLK, RSTN and BS measured in
# the run, and the model runs the same window from its own block runs at the
# corner.

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import interface
from measure.data import MeasureError, read_table, report
from measure.density import COLUMNS, measure, window_bits
from measure.levels import reset_levels
from measure.sinc3 import first_word, played, write_events
from measure.waveform import crossings, transient_time
from model import parameters, simulate as model
from transient import FIRST_EDGE, PERIOD, VREFN, VREFP, VREFX, forced_source, run, rusage, simulate

ROOT = Path.cwd()
LEVELS = ["ip/ts_integrator.sp", "ip/ts_modulator.sp", "ip/ts_top.sp"]
PLAYBACK_SOURCES = [ROOT / "benches/sinc3_playback.sv", ROOT / "rtl/ts_sinc3.sv"]
PLAYBACK_EVENTS  = "sinc3_events.txt"
PLAYBACK_LOG     = "sinc3_playback.txt"

CYCLES     = 256
CMIM_AREA, CMIM_EDGE = 1.5e-15, 40e-18

# The bias cell's string puts VCMO halfway between the references and VCMI
# one twelfth above VREFN
VCMO = (VREFP + VREFN) / 2
VCMI = VREFN + (VREFP - VREFN) / 12

# The operating point leaves the charge of the common-mode feedback, and so
# the output level, undefined. RST is held for this many cycles from it, as
# it must be after power-up, so that the feedback settles in reset.
POWER_ON = 8

# A looser truncation error tolerance for this run alone: paired 30-cycle
# runs at every corner kept every bit and both integrators' sampled states
# within 0.07 mV of the default's, with 16 to 17% fewer Newton iterations.
# Relative tolerances of 2e-4 to 1e-3 and trapezoidal integration did not.
SOLVER = "trtol=14"

# CLK starts high and falls inside the power-on reset, so the operating
# point is solved in P1, where the sampler's and the DAC's plates are all
# driven. Started in P2, the shorted left plates of the samplers float, and
# the operating point logged a singular matrix at some corners.
CLOCK_START = 0.2e-6

# The search run forces points over every corner's spread of the phase
# edges, the measured run only through the edges that the search run found
# at this corner: the clock edges, the reset edges, and the phase edges that
# the RC delays of ts_clkgen place after them.
SEARCH_WINDOW = (-1.5e-9, 32e-9)
BURST_WINDOW  = (-1.5e-9, 2.5e-9)
PHASES        = ("p1", "p1d", "p2", "p2d")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, vdd, rst, stop, data, windows):
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    reset = " ".join(f"{time:.9g} {level:.4g}" for time, level in rst)
    return f"""* bitstream run
.include {header}
.option {SOLVER}
.include {netlist}
{includes}

XTOP  VDDI VSS CLKI RSTI VREFXI VREFPI VREFNI BS RSTN ts_top
VDD   VDDA 0 {vdd}
RVDD  VDDA VDDI 1
VSS   VSS 0 0
VCLK  CLKS CLK0 pulse(0 {vdd} {FIRST_EDGE - 1e-9:.9g} 2n 2n {PERIOD / 2 - 2e-9:.9g} {PERIOD:.9g})
VCLK0 CLK0 0 pwl(0 {vdd} {CLOCK_START:.9g} {vdd} {CLOCK_START + 2e-9:.9g} 0)
RCLK  CLKS CLKI 1k
VRST  RSTS 0 pwl({reset})
RRST  RSTS RSTI 1k
VRX   VRXS 0 {VREFX}
RRX   VRXS VREFXI 1k
VRP   VRPS 0 {VREFP}
RRP   VRPS VREFPI 1k
VRN   VRNS 0 {VREFN}
RRN   VRNS VREFNI 1k
CBS   BS 0 50f
CRSTN RSTN 0 50f

* Forced time points
{forced_source(windows, stop)}

.control
set wr_singlescale
set wr_vecnames
save v(clki) v(bs) v(rstn) v(xtop.xmod.rsti) v(xtop.xmod.o1p) v(xtop.xmod.o1n) v(xtop.xmod.o2p) v(xtop.xmod.o2n) i(vdd)
+ v(xtop.xmod.g1p) v(xtop.xmod.g1n) v(xtop.xmod.g2p) v(xtop.xmod.g2n)
+ v(xtop.xmod.p1) v(xtop.xmod.p1d) v(xtop.xmod.p2) v(xtop.xmod.p2d)
tran 2n {stop:.9g} 0 50n
rusage all
let clk = v(clki)
let bs = v(bs)
let rsti = v(xtop.xmod.rsti)
let rstn = v(rstn)
let o1p = v(xtop.xmod.o1p)
let o1n = v(xtop.xmod.o1n)
let o2p = v(xtop.xmod.o2p)
let o2n = v(xtop.xmod.o2n)
let idd = -i(vdd)
let g1cm = (v(xtop.xmod.g1p) + v(xtop.xmod.g1n)) / 2
let g2cm = (v(xtop.xmod.g2p) + v(xtop.xmod.g2n)) / 2
let p1 = v(xtop.xmod.p1)
let p1d = v(xtop.xmod.p1d)
let p2 = v(xtop.xmod.p2)
let p2d = v(xtop.xmod.p2d)
wrdata {data} clk bs rsti rstn o1p o1n o2p o2n idd g1cm g2cm p1 p1d p2 p2d
.endc
.end
"""


def sensor_deck(header, netlist):
    return f"""* sensor DC output
.include {header}
.include {netlist}
XSENS VDD 0 VSENS ts_sensor
VDD   VDD 0 {{vdd}}
.control
op
let vsens = v(vsens)
echo "vsens_dc = $&vsens"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Decimator on the run's own edges
# ----------------------------------------------------------------------------

def decimator(folder, time, clk, rstn, bs, vdd, bits):
    # CLK, RSTN and BS change at their crossings of VDD / 2, so the decimator
    # sees the run's own timing, both resets included
    folder.mkdir(parents=True, exist_ok=True)
    rows = interface.playback(time, clk, rstn, bs, vdd / 2)
    events = write_events(folder / PLAYBACK_EVENTS, rows)
    played(model.run(folder, "sinc3_playback", PLAYBACK_SOURCES, []), events)
    return first_word(folder / PLAYBACK_LOG, bits)


# ----------------------------------------------------------------------------
# Capacitors of integrator 1, from the modulator's netlist
# ----------------------------------------------------------------------------

def capacitors():
    size = parameters.sides((ROOT / "ip/ts_modulator.sp").read_text())

    def cmim(side):
        microns = side * 1e6
        return CMIM_AREA * microns * microns + CMIM_EDGE * 4 * microns

    return cmim(size["ws1"]), cmim(size["wd1"]), cmim(size["wi1"])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def edge_windows(stop, offsets, window, extra=()):
    starts = list(extra)
    for cycle in range(int(stop / PERIOD) + 1):
        for edge_time in (edge(cycle), edge(cycle) + PERIOD / 2):
            starts += [edge_time + offset for offset in offsets]
    return [(start + window[0], start + window[1]) for start in starts]


def phase_offsets(path, vdd, after):
    # Delay of each phase edge behind the CLK edge it follows, the largest
    # spread over the cycles after the power-on reset
    table = read_table(path, PHASES)
    time = table.scale
    offsets = [0.0]
    for name in PHASES:
        for rising in (True, False):
            times = crossings(time, table.column(name), vdd / 2, rising)
            times = times[times > edge(after)]
            if not times.size:
                raise MeasureError(f"{path}: {name} has no {'rising' if rising else 'falling'} edge after reset")
            delay = (times - FIRST_EDGE) % (PERIOD / 2)
            offsets += [float(np.min(delay)), float(np.max(delay))]
    if max(offsets) > SEARCH_WINDOW[1] - BURST_WINDOW[1]:
        raise MeasureError(f"{path}: a phase edge lies {max(offsets) * 1e9:.1f} ns behind its CLK edge, "
                           f"outside the forced points of the search run")
    return sorted(set(round(offset, 10) for offset in offsets))


def first_high_cycle(path, vdd, after):
    table = read_table(path, ("clk", "bs"))
    time, bs = table.scale, table.column("bs")
    for cycle in range(after, after + 20):
        sample = edge(cycle) + 0.2e-6
        if sample > time[-1]:
            break
        if np.interp(sample, time, bs) > vdd / 2:
            return cycle
    raise MeasureError(f"{path}: D never high in the first cycles after reset")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Sensor DC output, unloaded
    log = simulate(folder, "sensor", sensor_deck(header, netlist))
    found = re.search(r"vsens_dc = (\S+)", log)
    if not found:
        raise MeasureError("sensor run printed no vsens_dc")
    vsens_dc = float(found[1])

    # Power-on reset released mid-P2, so RSTI falls at edge POWER_ON, then
    # find a cycle with D = 1 after the forced first bit
    power_on = [(0, vdd), (edge(POWER_ON - 1) + 0.7e-6, vdd), (edge(POWER_ON - 1) + 0.702e-6, 0)]
    search_stop = edge(POWER_ON + 8)
    windows = edge_windows(search_stop, [0.0], SEARCH_WINDOW, [power_on[-1][0]])
    simulate(folder, "search", deck(header, netlist, vdd, power_on, search_stop, "search.dat", windows))
    high = first_high_cycle(folder / "search.dat", vdd, POWER_ON + 1)
    offsets = phase_offsets(folder / "search.dat", vdd, POWER_ON + 1)

    # Assert RST 200 ns into that cycle's P1, while D is still 1, and release
    # it 300 ns into P2 two cycles later: the release lands mid-P2 again, and
    # RSTI falls at the next CLK rising edge
    assert_at = edge(high) + 0.2e-6
    release_at = edge(high + 2) + 0.8e-6
    reset = power_on + [(assert_at, 0), (assert_at + 2e-9, vdd), (release_at, vdd), (release_at + 2e-9, 0)]
    stop = edge(high + 4 + CYCLES) + 0.1e-6
    windows = edge_windows(stop, offsets, BURST_WINDOW, [power_on[-1][0], assert_at, release_at])
    log = simulate(folder, "bitstream", deck(header, netlist, vdd, reset, stop, "bitstream.dat", windows))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
    counts = rusage(log, "bitstream")

    # Levels at the end of both resets, the power-on one included
    table = read_table(folder / "bitstream.dat", COLUMNS + ("g1cm", "g2cm", "rstn"))
    time = transient_time(table)
    clk, rstn, bs = (table.column(name) for name in ("clk", "rstn", "bs"))
    levels = reset_levels(table, vdd, VCMO, VCMI)
    if levels["resets"] != 2:
        raise MeasureError(f"bitstream.dat: {levels['resets']:g} resets end in the run, 2 expected")

    # The window starts at the CLK edge that releases the last reset
    rsti = table.column("rsti")
    keep = table.scale >= release_at
    table.rows = table.rows[keep]
    if len(table) < 2 or not np.any(rsti[keep] > vdd / 2):
        raise MeasureError("bitstream.dat: the second reset never reached the integrators")

    cs, cdac, ci = capacitors()
    figures = measure(table, vdd, VREFP, VREFN, VREFX, vsens_dc, cs, cdac, ci, CYCLES)
    figures.update(levels)

    # RSTN against CLK over both releases, BS against CLK over the window
    edges, bits = window_bits(table, vdd, CYCLES)
    figures.update(interface.measure(time, clk, rstn, bs, vdd / 2, edges[0], edges[-1]))

    # Decimator over the whole run against the window's bits taken bit-true
    figures.update(decimator(folder / "decimator", time, clk, rstn, bs, vdd, bits.astype(int)))

    # Model over the same window, from its own block runs at this corner
    values, sweep = parameters.corner(folder / "model", header, netlist, vdd)
    rout = sweep.at(float(os.environ["SIGNOFF_TEMP"]))[1]
    model_bits = model.window_bits(values, vsens_dc, rout, CYCLES, folder / "model" / "window")
    figures["model_density"] = float(np.mean(model_bits))
    figures["model_error"] = abs(figures["model_density"] - figures["density"])
    figures.update({
        "vsens_dc_v":           vsens_dc,
        "reset_cycle":          high,
        "points_per_cycle":     counts["accepted"] * PERIOD / stop,
        "rejected_per_cycle":   counts["rejected"] * PERIOD / stop,
        "iterations_per_cycle": counts["iterations"] * PERIOD / stop,
        "cpu_s":                cpu,
    })

    # OTA input common mode over the last 16 cycles: the Cdac plates set it
    late = table.scale >= table.scale[-1] - 16 * PERIOD
    span = table.scale[late][-1] - table.scale[late][0]
    for name in ("g1cm", "g2cm"):
        figures[f"{name}_v"] = float(np.trapezoid(table.column(name)[late], table.scale[late]) / span)
    report(figures)


if __name__ == "__main__":
    run(main, "bitstream")
