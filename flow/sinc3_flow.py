#!/usr/bin/env python3
# ============================================================================
# sinc3_flow.py   OpenROAD flow and corner timing of ts_sinc3
# ============================================================================
# Each corner is timed in its own openroad run with its own Liberty, so that no
# latency of one corner leaks into the other. Both corners read the SPEF that
# the flow extracts from the routed design with OpenRCX (the platform's one
# set of rules, so the wires are the same at both corners). Recovery and
# removal of rst_n count with setup and hold.

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.data import MeasureError, report, run

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM  = "ihp-sg13g2"
DESIGN    = "ts_sinc3"
CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "constraint.sdc"
LIBERTY   = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE    = 0.05
CORES     = 2

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}

report_units
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -quiet */*] {{
  if {{[get_property $pin direction] == "output"}} {{
    set net [get_nets -quiet -of_objects $pin]
    if {{$net == "" || $net == "NULL"}} {{
      puts "floating [get_full_name $pin]"
    }}
  }}
}}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def one_match(pattern, text, label):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{label}: {len(found)} matches of '{pattern}', exactly one needed")
    return found[0]


def finite(text, label):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{label}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{label}: '{text}' is not a finite number")
    return value


def unannotated(text, label="timing report"):
    """Drivers without parasitics, less outputs that drive no net (such as
    the tree builder's dummy loads)."""
    block = one_match(r"^Found (\d+) unannotated drivers\.\s*\n((?:[ \t]+\S+\s*\n)*)"
                      r"Found (\d+) partially unannotated drivers\.", text, f"{label}, annotation")
    pins = block[1].split()
    if len(pins) != int(block[0]):
        raise MeasureError(f"{label}: {block[0]} unannotated drivers, {len(pins)} listed")
    if int(block[2]) != 0:
        raise MeasureError(f"{label}: {block[2]} drivers are partly without parasitics")
    floating = set(re.findall(r"^floating (\S+)\s*$", text, re.MULTILINE))
    return [pin for pin in pins if pin not in floating]


def worst_slack(text, label="timing report"):
    """Worst of setup and hold slack (ns) in one corner's timing log."""
    unit = one_match(r"^\s*time\s+(\S+)\s*$", text, f"{label}, time unit")
    if unit != "1ns":
        raise MeasureError(f"{label}: time unit is {unit}, 1ns expected")

    missing = unannotated(text, label)
    if missing:
        raise MeasureError(f"{label}: {len(missing)} drivers without parasitics ({' '.join(missing[:5])})")

    setup = finite(one_match(r"^worst slack max (\S+)\s*$", text, f"{label}, setup"), f"{label}, setup")
    hold = finite(one_match(r"^worst slack min (\S+)\s*$", text, f"{label}, hold"), f"{label}, hold")
    return min(setup, hold)


def route_violations(log, drc, label="detailed routing"):
    """Violations left after the detailed router's last iteration, from its
    log, which must agree with its DRC report."""
    if not re.search(r"^\[INFO DRT-\d+\] Complete detail routing\.", log, re.MULTILINE):
        raise MeasureError(f"{label}: the router did not complete")
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", log, re.MULTILINE)
    if not found:
        raise MeasureError(f"{label}: no count of violations in the log")
    match = re.fullmatch(r"(\d+)\.", found[-1].strip())
    if not match:
        raise MeasureError(f"{label}: garbled count of violations '{found[-1].strip()}'")

    count = int(match[1])
    listed = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if listed != count:
        raise MeasureError(f"{label}: the log counts {count} violations, the DRC report lists {listed}")
    return count


def cell_count(text, label="final report"):
    """Instances of the final design, less fill cells."""
    table = one_match(r"^Cell type report:\s+Count\s+Area\s*\n((?:[ \t]+\S.*\n)+)", text, f"{label}, cell usage")
    counts = {}
    for line in table.splitlines():
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+[\d.]+\s*", line)
        if not match:
            raise MeasureError(f"{label}: garbled line of cell usage '{line.strip()}'")
        counts[match[1]] = int(match[2])
    if "Total" not in counts:
        raise MeasureError(f"{label}: cell usage has no total")
    return counts["Total"] - counts.get("Fill cell", 0)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "orfs" if base else ROOT / "build" / "sinc3_flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def environment():
    env = dict(os.environ)
    env.update(TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), NUM_CORES=str(CORES))
    return env


def run_flow(work):
    # make would keep the stages of an earlier run by hand, so start afresh
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)

    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={FLOW_HOME}", f"NUM_CORES={CORES}", "finish"]
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, env=environment(), stdout=output,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise MeasureError(f"flow failed (exit {result.returncode}), see {log}\n{tail}")
    return seconds


def time_corner(work, results, corner):
    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(
        liberty=FLOW_HOME / "platforms" / PLATFORM / "lib" / LIBERTY[corner],
        odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef",
        early=1 - DERATE, late=1 + DERATE))
    with log.open("w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                cwd=work, env=environment(), stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{corner} corner timing failed (exit {result.returncode}), see {log}")
    return worst_slack(log.read_text(errors="replace"), f"{log}")


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def main():
    work = work_folder()
    seconds = run_flow(work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"{results / name}: missing after the flow")

    figures = {f"slack_{corner}_ns": time_corner(work, results, corner) for corner in LIBERTY}
    figures["violations"] = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"),
                                             str(logs / "5_2_route.log"))
    cells = cell_count(read(logs / "6_report.log"), str(logs / "6_report.log"))

    print(f"{DESIGN}: {cells} cells without fill, flow {seconds:.0f} s", file=sys.stderr)
    report(figures)


if __name__ == "__main__":
    run(main)
