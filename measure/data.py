# ============================================================================
# data.py   Reader for ngspice wrdata tables
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def resolve(name):
    path = Path(name)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        path = Path(base) / path
    return path


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

class Table:
    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.rows = rows

    def __len__(self):
        return len(self.rows)

    @property
    def scale(self):
        return self.rows[:, 0]

    def column(self, name):
        found = [index for index, label in enumerate(self.names) if label.lower() == name.lower()]
        if not found:
            raise MeasureError(f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")

        # A complex vector is written as two columns of the same name
        if len(found) > 1:
            raise MeasureError(f"{self.path}: column '{name}' appears {len(found)} times, write a real vector")
        return self.rows[:, found[0]]


def parse_number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_table(name, columns=(), min_rows=2):
    path = resolve(name)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not a text file"
        raise MeasureError(f"{path}: cannot read ({reason})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = lines[0][1]
    if parse_number(names[0]) is not None:
        raise MeasureError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values for {len(names)} columns")
        row = [parse_number(field) for field in fields]
        for field, value in zip(fields, row):
            if value is None or not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: '{field}' is not a finite number")
        rows.append(row)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = Table(path, names, np.array(rows, dtype=float))
    for column in columns:
        table.column(column)
    return table


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def ordered(label, sweep, *columns):
    order = np.argsort(sweep, kind="stable")
    sweep = sweep[order]
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{label} values repeat in the sweep")
    return (sweep, *(column[order] for column in columns))


def require_range(label, sweep, low, high, tolerance):
    if sweep[0] > low + tolerance or sweep[-1] < high - tolerance:
        raise MeasureError(
            f"{label} sweep runs from {sweep[0]:g} to {sweep[-1]:g} and must cover {low:g} to {high:g}")


def require_positive(values):
    for label, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{label} must be positive, got {value:g}")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{Path(sys.argv[0]).stem}: {error}")
