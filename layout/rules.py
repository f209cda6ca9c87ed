#!/usr/bin/env python3
# ============================================================================
# rules.py   Own measurement of LU.b and wide-line spacing
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
# GDS numbers from the Layer Table of the SG13G2 Layout Rules (Section 2)

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# Only the layers of the kit's layer table may be drawn (Layout Rules,
# Section 2). A shape on any other layer stops the measurement, because a
# layout written with shifted numbers would otherwise pass with nothing found.
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def kit_layers():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LAYERS
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the kit's layer table ({error.strerror})") from None
    layers = {(int(layer), int(datatype)) for layer, datatype in re.findall(r"<source>(\d+)/(\d+)", text)}
    if not layers:
        raise RuleError(f"{path}: no layers found")
    return layers


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# LU.b from the Layout Rules, Section 7.2.2. Wide-line spacing from Sections
# 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR). A line is wide when
# it is wider than the width, and the run must be longer than the run given.

LU_B_UM = 20.0

WIDE_RULES = [
    # rule      layer        width   space   run
    ("M1.e",    "Metal1",     0.30,   0.22,   1.0),
    ("M1.f",    "Metal1",    10.00,   0.60,  10.0),
    ("M2.e",    "Metal2",     0.39,   0.24,   1.0),
    ("M2.f",    "Metal2",    10.00,   0.60,  10.0),
    ("M3.e",    "Metal3",     0.39,   0.24,   1.0),
    ("M3.f",    "Metal3",    10.00,   0.60,  10.0),
    ("M4.e",    "Metal4",     0.39,   0.24,   1.0),
    ("M4.f",    "Metal4",    10.00,   0.60,  10.0),
    ("M5.e",    "Metal5",     0.39,   0.24,   1.0),
    ("M5.f",    "Metal5",    10.00,   0.60,  10.0),
    ("TM2.bR",  "TopMetal2",  5.00,   5.00,  50.0),
]

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# The disc that grows the ties is a polygon inscribed in the circle, so a part
# up to 2 nm inside 20 um can be flagged but none beyond it is missed.
DISC_SIDES = 256


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

class Layout:
    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = re.split(r",? in file: | in Layout\.read", str(error))[0]
            raise RuleError(f"{path}: cannot read as a layout ({reason})") from None

        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            tops = " ".join(cell.name for cell in self.layout.top_cells()) or "none"
            raise RuleError(f"{path}: no cell '{cell_name}' (top cells: {tops})")
        self.dbu = self.layout.dbu

        # Layers against the kit's table
        known = kit_layers()
        drawn = 0
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = self.cell.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.SAll
            if shapes.at_end():
                continue
            if (info.layer, info.datatype) not in known:
                raise RuleError(f"{path}: layer {info.layer}/{info.datatype} is not in the kit's layer table")
            shapes = self.cell.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.SRegions
            drawn += 0 if shapes.at_end() else 1
        if drawn == 0:
            raise RuleError(f"{path}: cell '{cell_name}' holds no polygons")

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        value = microns / self.dbu
        if abs(value - round(value)) > 1e-6:
            raise RuleError(f"{microns} um is off the database grid of {self.dbu} um")
        return int(round(value))

    def microns(self, value):
        return value * self.dbu


def point_text(layout, x, y):
    return f"({layout.microns(x):.3f}, {layout.microns(y):.3f})"


# ----------------------------------------------------------------------------
# Latch-up, LU.b
# ----------------------------------------------------------------------------
# Derived layers of the Layout Rules, Section 4.2: nSD is NOT(pSD OR
# nSD:block) OR nSD:drawing, N+Activ is Activ AND nSD, and a substrate tie is
# Activ AND pSD outside NWell. A tie counts only where a Cont lands on it, and
# N+ over PWell:block counts too, since it also sits on the p substrate.
#
# Every part of an N+ area is measured. The IHP-SG13G2 DRC rule deck
# (table 7.2) flags an area only when no part of it is near a tie.

def disc(radius):
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(disc(radius)).merged()


def farthest(area, ties):
    if area.is_empty():
        return 0
    if ties.is_empty():
        return math.inf

    # Bisection on the radius, in dbu
    box = area.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISC_SIDES)) + 2
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout):
    activ = layout.region("Activ")
    nwell = layout.region("NWell")
    psd = layout.region("pSD")

    # N+ outside NWell, contacted ties
    nplus = (activ - (psd + layout.region("nSD:block"))) + (activ & layout.region("nSD"))
    nplus = (nplus - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(layout.region("Cont"))

    # Parts beyond 20 um, listed by N+ area
    far = nplus - reach(ties, layout.units(LU_B_UM))
    lines = []
    for polygon in nplus.each():
        area = db.Region(polygon)
        part = far & area
        if part.is_empty():
            continue
        box = part.bbox()
        distance = farthest(area, ties)
        where = f"N+ part {point_text(layout, box.left, box.bottom)} to {point_text(layout, box.right, box.top)} um"
        if math.isinf(distance):
            lines.append(f"LU.b    {where}, no substrate tie in the cell")
        else:
            lines.append(f"LU.b    {where}, {layout.microns(distance):.3f} um from the nearest substrate tie")

    figures = {
        "lu_b_nplus_areas": nplus.count(),
        "lu_b_ties":        ties.count(),
        "lu_b_violations":  len(lines),
        "lu_b_worst_um":    layout.microns(farthest(nplus, ties)),
    }
    return figures, lines


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
# The wide part of a line is what survives shrinking by half the width and
# growing back. Every space under the bound with a run over the limit is then
# kept where one of its edges lies on the boundary of a wide part for longer
# than the run. The IHP-SG13G2 DRC rule deck (tables 5.16 and 5.17) checks
# the separation of a layer from its own wide part instead, and that finds
# nothing between two wide lines.

def wide_space(layout, rule, metal, width, space, run, exclude):
    half = layout.units(width) / 2
    if half != int(half):
        raise RuleError(f"{rule}: half of {width} um is off the database grid")
    half = int(half)
    limit = layout.units(run)

    # Wide parts
    wide = (metal - exclude).sized(-half).sized(half)
    boundary = wide.edges()

    # Spaces beside a wide part
    pairs = metal.space_check(layout.units(space), False, db.Metrics.Projection, None, limit + 1, None)

    lines = []
    for pair in pairs.each():
        beside = max((db.Edges(edge) & boundary).length() for edge in (pair.first, pair.second))
        if beside <= limit:
            continue
        center = pair.bbox().center()
        lines.append(f"{rule:<7} space {layout.microns(pair.distance()):.3f} um under {space:.2f} um, "
                     f"run {layout.microns(beside):.3f} um, at {point_text(layout, center.x, center.y)} um")
    return lines


def wide_spacing(layout):
    exclude = {name: db.Region() for name in METALS}
    exclude["TopMetal2"] = layout.region("IND")
    metals = {name: layout.region(name) for name in METALS}

    figures = {f"wide_space_violations_{name.lower()}": 0 for name in METALS}
    lines = []
    for rule, name, width, space, run in WIDE_RULES:
        found = wide_space(layout, rule, metals[name], width, space, run, exclude[name])
        figures[f"wide_space_violations_{name.lower()}"] += len(found)
        lines += found
    return figures, lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and wide-line spacing of a drawn layout.",
        epilog="Exit status: 0 when both rules are met, 1 when one is broken, 2 when the layout can't be measured.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="top cell to measure")
    args = parser.parse_args(argv)

    try:
        layout = Layout(args.gds, args.cell)
        latchup_figures, latchup_lines = latchup(layout)
        spacing_figures, spacing_lines = wide_spacing(layout)
    except (RuleError, RuntimeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for line in latchup_lines + spacing_lines:
        print(line)
    for name, value in {**latchup_figures, **spacing_figures}.items():
        print(f"{name} = {value:.6g}")
    return 1 if latchup_lines or spacing_lines else 0


if __name__ == "__main__":
    sys.exit(main())
