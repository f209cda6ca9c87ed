# ============================================================================
# simulate.py   Icarus runs of the real-number model
# ============================================================================
# Parameters are given to the testbench's top level with iverilog -P, so
# nothing is written into the source tree. Each run compiles into its own
# folder and reads back every line it expects.

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.data import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

WINDOW_SOURCES = [MODEL / "ts_window_tb.sv", MODEL / "ts_modulator_model.sv"]
WORDS_SOURCES  = [MODEL / "ts_words_tb.sv", MODEL / "ts_sensor_model.sv", MODEL / "ts_modulator_model.sv",
                  ROOT / "rtl" / "ts_sinc3.sv"]

PARAMETERS = ("CS1", "CDAC1", "CI1", "CS2", "CDAC2", "CI2", "GAIN1", "GAIN2",
              "VREFP", "VREFN", "VREFX", "OFFSET", "FCLK", "CP1", "CP2", "COUT")
FULL_SCALE = 2 ** 24
WORD_BITS  = 768
WORD_LAG   = 8          # cycles that a pipelined decimator may add

CYCLE = re.compile(r"^cycle (\d+) ([01]) (\S+) (\S+)$")
WORD  = re.compile(r"^word (\S+) (\d+) (\d+)$")


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def overrides(top, values):
    options = []
    for name, value in values.items():
        if not isinstance(value, int):
            value = float(value)
            if not math.isfinite(value):
                raise MeasureError(f"model parameter {name} is {value}")
        options.append(f"-P{top}.{name}={value!r}")
    return options


def model_overrides(top, parameters):
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise MeasureError(f"unknown model parameters: {' '.join(unknown)}")
    return overrides(top, parameters)


def tool(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)\b(error|fatal)\b", result.stdout + result.stderr):
        raise MeasureError(f"{command[0]} failed in {folder} (see {name}.log)")
    return result.stdout


def run(folder, top, sources, options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source} is missing")
    program = folder / f"{top}.vvp"
    tool(["iverilog", "-g2012", "-s", top, "-o", str(program), *options, *map(str, sources)], folder, "iverilog")
    return tool(["vvp", "-n", str(program)], folder, "vvp")


def default_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        raise MeasureError(f"no folder given for the {name} run and SIGNOFF_DIR is not set")
    return Path(base) / name


# ----------------------------------------------------------------------------
# Window of cycles from reset
# ----------------------------------------------------------------------------

def parse_window(text, cycles):
    if not re.search(r"^done$", text, re.M):
        raise MeasureError("window run ended before its last cycle")
    rows = [CYCLE.match(line) for line in text.splitlines() if line.startswith("cycle")]
    if any(row is None for row in rows):
        raise MeasureError("window run printed a garbled cycle line")
    if [int(row[1]) for row in rows] != list(range(cycles)):
        raise MeasureError(f"window run printed {len(rows)} cycles, {cycles} expected in order")

    bits = np.array([int(row[2]) for row in rows])
    try:
        states = np.array([[float(row[3]), float(row[4])] for row in rows])
    except ValueError:
        raise MeasureError("window run printed a state that is not a number") from None
    if not np.all(np.isfinite(states)):
        raise MeasureError("window run printed a state that is not finite")

    # The first comparator clock after reset is suppressed
    if bits[0] != 0:
        raise MeasureError("the bit of cycle 0 is 1, the forced bit is 0")
    return bits, states[:, 0], states[:, 1]


def trace(parameters, vsens, rout, cycles=256, folder=None):
    folder = Path(folder) if folder else default_folder("window")
    top = "ts_window_tb"
    options = model_overrides(top, parameters)
    options += overrides(top, {"VSENS": vsens, "ROUT": rout, "CYCLES": int(cycles)})
    return parse_window(run(folder, top, WINDOW_SOURCES, options), cycles)


def window_bits(parameters, vsens, rout, cycles=256, folder=None):
    bits, _, _ = trace(parameters, vsens, rout, cycles, folder)
    return [int(bit) for bit in bits]


# ----------------------------------------------------------------------------
# Decimated words over temperature
# ----------------------------------------------------------------------------

def parse_words(text, temperatures):
    if not re.search(r"^done$", text, re.M):
        raise MeasureError("decimator run ended before its last point")
    rows = [WORD.match(line) for line in text.splitlines() if line.startswith("word")]
    if any(row is None for row in rows):
        raise MeasureError("decimator run printed a garbled word line")
    if len(rows) != len(temperatures):
        raise MeasureError(f"decimator run printed {len(rows)} words for {len(temperatures)} points")

    density = []
    for row, temperature in zip(rows, temperatures):
        if abs(float(row[1]) - temperature) > 1e-4:
            raise MeasureError(f"decimator run printed a word at {row[1]} C where {temperature:g} C was due")

        # The third word ends on bit 768 from the decimator's release
        if not WORD_BITS < int(row[3]) <= WORD_BITS + WORD_LAG:
            raise MeasureError(f"the word at {temperature:g} C came after {row[3]} cycles, "
                               f"not the third word")
        word = int(row[2])
        if word > FULL_SCALE:
            raise MeasureError(f"the word at {temperature:g} C is {word}, above full scale")
        density.append(word / FULL_SCALE)
    return np.array(density)


def words(parameters, table, temperatures, folder=None):
    folder = Path(folder) if folder else default_folder("words")
    folder.mkdir(parents=True, exist_ok=True)
    table.write(folder / "sensor.txt")
    (folder / "temperatures.txt").write_text("".join(f"{float(t):.6f}\n" for t in temperatures))

    top = "ts_words_tb"
    text = run(folder, top, WORDS_SOURCES, model_overrides(top, parameters))
    return parse_words(text, [float(t) for t in temperatures])
