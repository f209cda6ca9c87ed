#!/usr/bin/env python3
# ============================================================================
# sinc3.py   Decimator testbenches in Icarus
# ============================================================================
# failures adds the failed checks of both testbenches, and unknown_outputs
# comes from the reset testbench alone. Each testbench must also report a
# nonzero count of checks.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.data import MeasureError, report, run

DECIMATOR = ROOT / "rtl" / "ts_sinc3.sv"
MODEL     = ROOT / "model" / "ts_modulator_model.sv"
BENCHES   = {
    "ts_sinc3_tb":       (ROOT / "rtl" / "ts_sinc3_tb.sv", DECIMATOR, MODEL),
    "ts_sinc3_reset_tb": (ROOT / "rtl" / "ts_sinc3_reset_tb.sv", DECIMATOR),
}
FIGURES   = {
    "ts_sinc3_tb":       ("checks", "failures"),
    "ts_sinc3_reset_tb": ("checks", "failures", "unknown_outputs"),
}


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def figures(text, names, label="vvp output"):
    """Counts printed as 'name = N', each exactly once."""
    values = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise MeasureError(f"{label}: {len(lines)} lines of '{name}', exactly one needed")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise MeasureError(f"{label}: garbled line '{lines[0]}'")
        values[name] = int(match[1])

    if values.get("checks") == 0:
        raise MeasureError(f"{label}: no checks were made")
    return values


def combine(main, reset):
    return {
        "failures": main["failures"] + reset["failures"],
        "unknown_outputs": reset["unknown_outputs"],
    }


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) if base else ROOT / "build" / "sinc3"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(folder, top, sources):
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: missing")

    compiled = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", top, *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{top}: iverilog failed (exit {result.returncode})\n{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{top}: vvp failed (exit {result.returncode})\n{result.stderr}")

    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{top}: {line}", file=sys.stderr)
    return figures(result.stdout, FIGURES[top], top)


def main():
    folder = work_folder()
    counts = {top: simulate(folder, top, sources) for top, sources in BENCHES.items()}
    report(combine(counts["ts_sinc3_tb"], counts["ts_sinc3_reset_tb"]))


if __name__ == "__main__":
    run(main)
