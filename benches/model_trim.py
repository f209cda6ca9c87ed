#!/usr/bin/env python3
# ============================================================================
# model_trim.py   Decimated temperature error of the model after trim
# ============================================================================
# Runs at each corner from the project root. Each point is the first valid
# word from its own reset. The word at 27 C is kept out of the trim and gives
# the offset against the ideal equation.

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.data import report
from measure.decimated import measure
from model import parameters, simulate
from transient import run

T_OFFSET = 27.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    start, cpu_start = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Block runs
    values, sweep = parameters.corner(folder, header, netlist, vdd)

    # Model and decimator
    temperatures = list(sweep.temperature) + [T_OFFSET]
    density = simulate.words(values, sweep, temperatures, folder / "words")
    trim, offset_density = density[:-1], density[-1]
    rows = ["  temperature          density"] + [f"{t: .10e}  {d: .10e}" for t, d in zip(sweep.temperature, trim)]
    (folder / "words.dat").write_text("\n".join(rows) + "\n")
    figures = measure(sweep.temperature, trim)

    # Offset at 27 C against (1 + u) / 2 of the unloaded sensor
    vsens, rout = sweep.at(T_OFFSET)
    u = (values["CS1"] / values["CDAC1"]) * (vsens - values["VREFX"]) / (values["VREFP"] - values["VREFN"])
    offset = offset_density - (1 + u) / 2

    figures.update({
        "offset_density":   offset,
        "offset_c":         offset / figures["slope_per_k"],
        "vsens_27_v":       vsens,
        "rout_27_kohm":     rout / 1e3,
        "rout_max_kohm":    float(np.max(sweep.rout)) / 1e3,
        "gain1_db":         20 * np.log10(values["GAIN1"]),
        "gain2_db":         20 * np.log10(values["GAIN2"]),
        "cin1_ff":          values["CP1"] * 1e15,
        "cs1_cdac1":        values["CS1"] / values["CDAC1"],
        "a1":               values["CDAC1"] / values["CI1"],
        "a2":               values["CS2"] / values["CI2"],
        "a2b2":             values["CDAC2"] / values["CI2"],
        "cpu_s":            resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start,
        "wall_s":           time.monotonic() - start,
    })
    report(figures)


if __name__ == "__main__":
    run(main, "model_trim")
