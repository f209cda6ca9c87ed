#!/usr/bin/env python3
# ============================================================================
# spectrum.py   Long bitstream spectrum of the model at one corner
# ============================================================================
# Too long for the transistors, so the model runs it, with its parameters
# from block runs at the corner. No row judges it: `make plots` runs it and
# the datasheet records its figures.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.data import report
from measure.spectrum import measure
from model import parameters, simulate
from transient import run

CYCLES = 65536


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # Block runs, then the model from reset at the corner's temperature
    values, sweep = parameters.corner(folder, header, netlist, vdd)
    vsens, rout = sweep.at(temperature)
    bits = np.array(simulate.window_bits(values, vsens, rout, CYCLES, folder / "window"))

    # Slope of the density for the noise in kelvin, from the ideal equation
    gain = (values["CS1"] / values["CDAC1"]) / (values["VREFP"] - values["VREFN"])
    slope = gain / 2 * float(np.interp(temperature, sweep.temperature, np.gradient(sweep.vsens, sweep.temperature)))

    figures, (frequency, density) = measure(bits, slope)
    rows = ["  frequency            density"] + [f"{f * values['FCLK']: .10e}  {d / values['FCLK']: .10e}"
                                                 for f, d in zip(frequency[1:], density[1:])]
    (folder / "spectrum.dat").write_text("\n".join(rows) + "\n")
    figures.update({"density": float(np.mean(bits)), "vsens_v": vsens, "slope_per_k": slope})
    report(figures)


if __name__ == "__main__":
    run(main, "spectrum")
