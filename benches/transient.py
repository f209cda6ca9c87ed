# ============================================================================
# transient.py   Forced time points and ngspice runs for command benches
# ============================================================================
# ngspice stops for good when Newton's iteration fails on a step that spans
# a switching burst, because the kit's PSP devices are then evaluated at the
# failed iterate at every smaller step. The transient benches therefore
# force time points every FORCED_STEP through each burst, on a source that
# drives a resistor only.

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.data import MeasureError

FORCED_STEP = 0.5e-9

# Clock and reference levels that every transient bench drives
PERIOD     = 1e-6
FIRST_EDGE = 0.5e-6
VREFP, VREFN, VREFX = 0.85, 0.25, 0.50

OPERATING_POINT_FAILURES = (
    (r"singular matrix",      "ngspice reported a singular matrix"),
    (r"transient op started", "ngspice fell back to a transient operating point"),
)
RUSAGE = (
    ("iterations", "Transient iterations"),
    ("accepted",   "Accepted timepoints"),
    ("rejected",   "Rejected timepoints"),
)


# ----------------------------------------------------------------------------
# Forced time points
# ----------------------------------------------------------------------------

def forced_source(windows, stop):
    merged = []
    for start, end in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    points = []
    for start, end in merged:
        count = int((end - start) / FORCED_STEP) + 1
        points += [start + k * FORCED_STEP for k in range(count)]
    levels = " ".join(f"{time:.12g} {k % 2}" for k, time in enumerate(p for p in points if 0 < p < stop))
    return f"VSTEP STEP 0 pwl(0 0 {levels})\nRSTEP STEP 0 1k"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def operating_point_failure(log):
    # ngspice reports a failed operating point only as warnings and notes,
    # then carries on from a transient one, which can leave a latch
    # metastable
    for pattern, reason in OPERATING_POINT_FAILURES:
        if re.search(pattern, log, re.I):
            return reason
    return None


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", output):
        raise MeasureError(f"ngspice failed on {path} (see {log})")
    failure = operating_point_failure(output)
    if failure:
        raise MeasureError(f"{log}: {failure}")
    return result.stdout


def rusage(log, name):
    # Counts that `rusage all` prints after the analysis, each exactly once
    counts = {}
    for key, label in RUSAGE:
        found = re.findall(rf"^{label}\s*=\s*(\S*)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasureError(f"{name} run printed {len(found)} lines of '{label}', exactly one needed")
        if not found[0].isdigit():
            raise MeasureError(f"{name} run printed '{label} = {found[0]}', not a count")
        counts[key] = int(found[0])
    return counts


def run(main, name):
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
