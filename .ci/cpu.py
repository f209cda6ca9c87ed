#!/usr/bin/env python3
# ============================================================================
# cpu.py   CPU of the CI run against the whole-IP bench
# ============================================================================
# Reads the output of bash's times (the shell's line, then its children's)
# and the typ run of the bitstream bench, and prints the run's total CPU
# and its ratio to that bench's CPU. A ratio above 7 would not finish on
# 2 cores.

import re
import sys
from pathlib import Path

TIME = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")
RATIO_2_CORES = 7.0


def seconds(text):
    found = TIME.match(text)
    if not found:
        raise ValueError(f"'{text}' is not a time of bash's times")
    return 60 * int(found[1]) + float(found[2])


def total_cpu(path):
    lines = Path(path).read_text().split("\n")
    lines = [line for line in lines if line.strip()]
    if len(lines) != 2:
        raise ValueError(f"{path}: {len(lines)} lines, bash's times gives 2")
    return sum(seconds(field) for line in lines for field in line.split())


def bench_cpu(path):
    found = re.findall(r"^cpu_s = (\S+)$", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines of cpu_s, exactly one needed")
    return float(found[0])


def main(times_path, bench_log):
    total = total_cpu(times_path)
    bench = bench_cpu(bench_log)
    if bench <= 0:
        raise ValueError(f"{bench_log}: cpu_s = {bench:g}")
    ratio = total / bench
    print(f"CI CPU: {total:.0f} s in all, {bench:.0f} s in the whole-IP bench at typ, ratio {ratio:.2f} "
          f"({'within' if ratio <= RATIO_2_CORES else 'above'} the {RATIO_2_CORES:g} that 2 cores can finish)")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (OSError, TypeError, ValueError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
