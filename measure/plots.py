# ============================================================================
# plots.py   Curves of the datasheet from sign-off runs
# ============================================================================

import argparse
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.data import MeasureError, read_table, run
from measure.decimated import measure as decimated
from measure.psrr import psrr_curve
from measure.trim import two_point

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TEMPERATURES = (-40, 27, 125)
SIZE = (5.0, 3.2)


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": "make plots (measure/plots.py)",
                                             "Description": f"Generated from {source}: do not edit"})
    plt.close(figure)


def sensor(runs, out, source):
    # Output and two-point trim error, extracted
    output, output_axes = plt.subplots(figsize=SIZE)
    error, error_axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(runs / "sensor_dc" / corner / "sensor_dc.dat", ["vsens"])
        temperature, vsens = table.scale, table.column("vsens")
        v0, _, slope = two_point(temperature, vsens)
        output_axes.plot(temperature, vsens, color=COLOURS[corner], label=corner)
        error_axes.plot(temperature, (vsens - v0) / slope - temperature, color=COLOURS[corner], label=corner)
    output_axes.set(xlabel="Temperature (C)", ylabel="VSENS (V)", title="Sensor output, extracted")
    error_axes.set(xlabel="Temperature (C)", ylabel="Error (C)", title="Sensor error after trim at 0 and 100 C, extracted")
    for axes in (output_axes, error_axes):
        axes.grid(True, alpha=0.3)
        axes.legend()
    save(output, out / "sensor_output.png", source)
    save(error, out / "sensor_error.png", source)


def model(runs, out, source):
    # Decimated error after the same trim, model
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(runs / "model_trim" / corner / "words.dat", ["density"])
        temperature, density = table.scale, table.column("density")
        figures = decimated(temperature, density)
        d0 = float(np.interp(0.0, temperature, density))
        estimate = (density - d0) / figures["slope_per_k"]
        axes.plot(temperature, estimate - temperature, color=COLOURS[corner], label=corner)
    axes.axhline(2.5, color="grey", linestyle="--")
    axes.axhline(-2.5, color="grey", linestyle="--")
    axes.set(xlabel="Temperature (C)", ylabel="Error (C)", title="Decimated temperature error after trim, model")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, out / "temperature_error.png", source)


def psrr(runs, out, source):
    # Supply rejection at typ, extracted
    figure, axes = plt.subplots(figsize=SIZE)
    for temperature, colour in zip(TEMPERATURES, ("tab:blue", "tab:green", "tab:red")):
        table = read_table(runs / "sensor_psrr" / "typ" / f"sensor_psrr_{temperature}.dat", ["gain"])
        frequency, rejection = psrr_curve(table, "gain")
        axes.semilogx(frequency, rejection, color=colour, label=f"{temperature} C")
    axes.axhline(26, color="grey", linestyle="--")
    axes.set(xlabel="Frequency (Hz)", ylabel="PSRR (dB)", title="Sensor supply rejection at typ, extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out / "sensor_psrr.png", source)


def spectrum(runs, out, source):
    # Bitstream of the model at typ, 65536 cycles
    table = read_table(runs / "spectrum" / "typ" / "spectrum.dat", ["density"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(table.scale, table.column("density"), color="tab:blue", linewidth=0.6)
    axes.axvline(1e6 / 512, color="grey", linestyle="--")
    axes.set(xlabel="Frequency (Hz)", ylabel="PSD of the bits as ±1 (1/Hz)", title="Bitstream spectrum at typ, model")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, out / "bitstream_spectrum.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the run folders of signoff sim.")
    parser.add_argument("runs", help="spec folder of a signoff sim run of sensor_dc, sensor_psrr, model_trim and spectrum")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)

    runs, out = Path(args.runs), Path(args.out)
    if not runs.is_dir():
        raise MeasureError(f"{runs}: no such folder")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    source = f"signoff sim of commit {commit or 'unknown'}, folder {runs}"
    sensor(runs, out, source)
    model(runs, out, source)
    psrr(runs, out, source)
    spectrum(runs, out, source)


if __name__ == "__main__":
    run(main)
