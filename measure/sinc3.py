# ============================================================================
# sinc3.py   Bit-true sinc3 words and the decimator's playback
# ============================================================================

import math
import re

import numpy as np

from measure.data import MeasureError

RATIO = 256
EVENT_STEP = 1e-15          # s, time unit of the playback harness
KERNEL = np.convolve(np.convolve(np.ones(RATIO, dtype=np.int64), np.ones(RATIO, dtype=np.int64)),
                     np.ones(RATIO, dtype=np.int64))


def word(bits, samples):
    # Word after bit number `samples` (bits count from 1); the newest bit
    # takes KERNEL[0]
    bits = np.asarray(bits, dtype=np.int64)
    if samples < 1 or samples > bits.size:
        raise MeasureError(f"word after bit {samples} asked of {bits.size} bits")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1")
    taken = bits[:samples][::-1][:KERNEL.size]
    return int(np.dot(KERNEL[:taken.size], taken))


def read_log(path):
    # Lines of "sample bs dout dvalid", one after each sample, counted from
    # the last reset
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 4 or not all(field.isdigit() for field in fields):
            raise MeasureError(f"{path}:{number}: expected four counts, read '{line}'")
        rows.append([int(field) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no samples logged")
    rows = np.array(rows, dtype=np.int64)

    # Each reset starts the count again; the last run from reset is kept
    starts = np.flatnonzero(rows[:, 0] == 1)
    if not starts.size or starts[0] != 0:
        raise MeasureError(f"{path}: the log does not start at sample 1")
    for begin, end in zip(starts, list(starts[1:]) + [rows.shape[0]]):
        if np.any(rows[begin:end, 0] != np.arange(1, end - begin + 1)):
            raise MeasureError(f"{path}: samples are not numbered 1, 2, 3 and so on after a reset")
    rows = rows[starts[-1]:]
    if np.any(rows[:, 1] > 1) or np.any(rows[:, 3] > 1):
        raise MeasureError(f"{path}: bs or dvalid is not 0 or 1")
    return rows


def first_word(path, bits):
    # The decimator's first word against the same bits taken bit-true
    rows = read_log(path)
    if rows.shape[0] < RATIO:
        raise MeasureError(f"{path}: {rows.shape[0]} samples logged, {RATIO} needed for the first word")
    logged = rows[RATIO - 1]
    reference = word(bits, RATIO)
    return {
        "sinc3_first_word":    int(logged[2]),
        "sinc3_word_error":    abs(int(logged[2]) - reference),
        "sinc3_bit_mismatches": int(np.sum(rows[:RATIO, 1] != np.asarray(bits[:RATIO]))),
        "sinc3_dvalid_early":  int(np.sum(rows[:RATIO, 3])),
    }


# ----------------------------------------------------------------------------
# Playback
# ----------------------------------------------------------------------------

def write_events(path, rows):
    # Lines of "time clk rst_n bs" with the time in whole femtoseconds; rows
    # that round to the same time keep the later levels
    lines = []
    previous = None
    for at, *levels in rows:
        if any(level not in (0, 1) for level in levels) or len(levels) != 3:
            raise MeasureError(f"event at {at:g} s has levels {levels}, three of 0 or 1 needed")
        if not math.isfinite(at):
            raise MeasureError(f"event time {at} is not a number")
        step = round(at / EVENT_STEP)
        if step < 0 or (previous is not None and step < previous):
            raise MeasureError(f"event at {at:g} s is out of order")
        line = f"{step} {levels[0]} {levels[1]} {levels[2]}"
        if step == previous:
            lines[-1] = line
        else:
            lines.append(line)
        previous = step
    if not lines:
        raise MeasureError("no events to play back")
    path.write_text("\n".join(lines) + "\n")
    return len(lines)


def played(text, events):
    # The harness prints the count of events it applied, then done
    counts = re.findall(r"^events = (\S+)$", text, re.M)
    if len(counts) != 1 or not counts[0].isdigit():
        raise MeasureError(f"playback printed {len(counts)} event counts, exactly one needed")
    if int(counts[0]) != events:
        raise MeasureError(f"playback applied {counts[0]} of {events} events")
    if not re.search(r"^done$", text, re.M):
        raise MeasureError("playback ended before its last event")
