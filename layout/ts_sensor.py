# ============================================================================
# ts_sensor.py   Layout of the sensor core from the kit's PCells
# ============================================================================
# Run as: klayout -zz -r layout/ts_sensor.py -rd netlist=ip/ts_sensor.sp
#         -rd gds=build/layout/ts_sensor.gds   (KLAYOUT_PATH on the kit)

import itertools
import re
import sys
from pathlib import Path

import klayout.db as db

NETLIST = Path(globals().get("netlist", "ip/ts_sensor.sp"))
GDS = Path(globals().get("gds", "build/layout/ts_sensor.gds"))
PNG = globals().get("png")
TOP = "ts_sensor"
SERIAL = itertools.count()

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Bands from the bottom, each an nMOS row under a channel and a pMOS row
# over it. Each row lists its units from left to right. "M0/2" is one of
# two equal parallel parts of M0, "RB/4" one of four series segments of RB.
# "dummy" is one finger of the neighbouring device with every terminal on
# the rail. Groups with a common centroid read ABBA.

FLOORPLAN = [
    (["dummy", "M0/2", "M1/2", "M1/2", "M0/2", "dummy",
      "dummy", "M4/2", "M3/2", "M3/2", "M4/2", "dummy",
      "MC"],
     ["dummy", "M7/2", "M5/2", "M6/2", "M6/2", "M5/2", "M7/2", "dummy"]),
    (["dummy", "MBN2/2", "MBN1", "MBN2/2", "dummy",
      "MBN1C", "MBN2C", "MBSN", "MBSI", "RB/4", "RB/4", "RB/4", "RB/4"],
     ["dummy", "MBO/2", "MBP1", "MBP2", "MBO/2", "dummy", "MBSP"]),
]
CAPS = [("CF/2", 0), ("CF/2", 0), ("CPB", 0), ("CBP", 1)]
LOW_TRACKS = ["VSENS", "VSS"]
HIGH_TRACKS = ["VDD", "PB", "BP"]

# ----------------------------------------------------------------------------
# Layers and rules (nm)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

VIA = 190              # via cut, every level
VIA_PAD = 380          # pads and wires are wide enough for the least metal area
CONT = 160
STUB = VIA_PAD         # vertical wires, Metal3 and Metal5
TRACK = VIA_PAD        # channel tracks, Metal4
TRACK_PITCH = 620
SLOT = 620             # least distance between two stubs of one unit
MARGIN = 340           # PCell to unit edge
RING = 1000            # guard ring width
RING_GAP = 1200        # ring to the units it surrounds
GATE_BAR = 900         # gate poly bar, above the active area


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"{NETLIST}: cannot read the value '{text}'")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_netlist(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{path}: no subcircuit {cell}")
    ports = body[1].split()
    devices = {}
    for line in body[2].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.upper().startswith("X"):
            raise ValueError(f"{path}: '{line}' is not a device of the kit; a drawn cell holds none")
        fields = line.split()
        params = {key: value(val) for key, val in (f.split("=") for f in fields if "=" in f)}
        words = [f for f in fields if "=" not in f]
        name, model = words[0][1:], words[-1]
        devices[name] = {"model": model, "nets": words[1:-1], "params": params}
    return ports, devices


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pad(self, layer, x, y, size=VIA_PAD):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via(self, lower, upper, x, y):
        # Vias from Metal<lower> to Metal<upper> with pads on every level
        for level in range(lower, upper):
            self.pad(f"Metal{level}", x, y)
            self.pad(f"Via{level}", x, y, VIA)
        self.pad(f"Metal{upper}", x, y)

    def contacts(self, x0, x1, y):
        # Contacts along a bar, centred, at the kit's pitch
        pitch = CONT + 180
        count = max(1, (x1 - x0 - CONT) // pitch + 1)
        start = (x0 + x1) // 2 - ((count - 1) * pitch) // 2
        for k in range(count):
            self.pad("Cont", start + k * pitch, y, CONT)

    def label(self, name, x, y):
        self.pad("Metal4.pin", x, y, TRACK)
        self.cell.shapes(self.index["Metal4.text"]).insert(db.Text(name, db.Trans(db.Point(x, y))))


def kit_cell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"the kit's PCell library has no {name} (is KLAYOUT_PATH on the kit?)")
    return cell


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# A unit is one PCell with its straps, drawn with the channel side up. Its
# pins are points where a stub leaves for the channel: (net, x, y, metal).

class Unit:
    def __init__(self, layout, name, device, nets):
        self.cell = layout.create_cell(f"unit_{name}")
        self.pins = []
        self.nets = nets
        model = device["model"]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            self.mos(layout, device)
        elif model == "rppd":
            self.resistor(layout, device)
        else:
            raise ValueError(f"no unit for model {model}")
        self.box = self.cell.bbox()

    def mos(self, layout, device):
        params = device["params"]
        kind = "nmos" if device["model"].endswith("nmos") else "pmos"
        fingers = int(params.get("ng", 1))
        pcell = kit_cell(layout, kind, {
            "w": f"{params['w'] * 1e6:.4g}u", "l": f"{params['l'] * 1e6:.4g}u", "ng": str(fingers)})
        strips = [box for box in shapes_of(layout, pcell, "Metal1") if box.height() > 200]
        gates = shapes_of(layout, pcell, "GatPoly")
        active = pcell.bbox_per_layer(layout.find_layer(*LAYERS["Activ"]))
        width = max(pcell.bbox().width() + 2 * MARGIN, 3 * SLOT + 2 * MARGIN)
        shift = (width - pcell.bbox().width()) // 2 - pcell.bbox().left
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(shift, 0))))
        canvas = Canvas(layout, self.cell)
        strips = [box.moved(db.Vector(shift, 0)) for box in strips]
        gates = [box.moved(db.Vector(shift, 0)) for box in gates]
        top, bottom = active.top, active.bottom
        drain, gate, source = self.nets[0], self.nets[1], self.nets[2]
        x_source, x_gate, x_drain = MARGIN + STUB // 2, width // 2, width - MARGIN - STUB // 2

        # Gate: poly bar over the finger ends, contacts, Metal1 bar
        bar = top + 100
        canvas.box("GatPoly", gates[0].left, bar, gates[-1].right, bar + GATE_BAR)
        y_gate = top + 600
        canvas.contacts(gates[0].left + 70, gates[-1].right - 70, y_gate)
        canvas.box("Metal1", min(gates[0].left, x_gate - VIA_PAD // 2), y_gate - 130,
                   max(gates[-1].right, x_gate + VIA_PAD // 2), y_gate + 130)
        canvas.via(1, 2, x_gate, y_gate)
        self.pins.append((gate, x_gate, y_gate, 2))

        # Sources: strips run down to a Metal1 bar below the device
        sources, drains = strips[0::2], strips[1::2]
        y_source = bottom - 250 - VIA_PAD // 2
        for strip in sources:
            canvas.box("Metal1", strip.left, y_source, strip.right, strip.top)
        canvas.box("Metal1", x_source - VIA_PAD // 2, y_source - VIA_PAD // 2,
                   max(sources[-1].right, x_source + VIA_PAD // 2), y_source + VIA_PAD // 2)
        canvas.via(1, 2, x_source, y_source)
        self.pins.append((source, x_source, y_source, 2))

        # Drains: vias on each strip, Metal2 bar across the middle
        y_drain = (top + bottom) // 2
        for strip in drains:
            canvas.via(1, 2, strip.center().x, y_drain)
        canvas.box("Metal2", min(drains[0].center().x, x_drain) - VIA_PAD // 2, y_drain - VIA_PAD // 2,
                   max(drains[-1].center().x, x_drain) + VIA_PAD // 2, y_drain + VIA_PAD // 2)
        self.pins.append((drain, x_drain, y_drain, 2))
        self.width = width

    def resistor(self, layout, device):
        params = device["params"]
        pcell = kit_cell(layout, "rppd", {
            "w": f"{params['w'] * 1e6:.4g}u", "l": f"{params['l'] * 1e6:.4g}u", "b": "0"})
        ends = [box for box in shapes_of(layout, pcell, "Metal1")]
        ends.sort(key=lambda box: box.bottom)
        width = 3 * SLOT + 2 * MARGIN
        shift = width // 2 - pcell.bbox().center().x
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(shift, -pcell.bbox().top))))
        canvas = Canvas(layout, self.cell)
        low, high = [box.moved(db.Vector(shift, -pcell.bbox().top)) for box in (ends[0], ends[-1])]

        # Low end: Metal1 out to the left, then a stub past the body
        x_low = MARGIN + STUB // 2
        canvas.box("Metal1", x_low - VIA_PAD // 2, low.bottom, low.right, low.top)
        canvas.via(1, 2, x_low, low.center().y)
        canvas.via(1, 2, high.center().x, high.center().y)
        self.pins.append((self.nets[1], x_low, low.center().y, 2))
        self.pins.append((self.nets[0], high.center().x, high.center().y, 2))
        self.width = width


# ----------------------------------------------------------------------------
# Rows, rings and channels
# ----------------------------------------------------------------------------

def units_of(layout, devices, order, placed):
    # Units of one row, left to right, each with its device part and nets
    units = []
    for position, entry in enumerate(order):
        if entry == "dummy":
            before = order[position - 1] if position > 0 else "dummy"
            neighbour = before if before != "dummy" else order[position + 1]
            source = part_of(devices, neighbour, 0)[0]
            params = {"w": source["params"]["w"] / source["params"].get("ng", 1), "l": source["params"]["l"], "ng": 1}
            rail = "VSS" if source["model"].endswith("nmos") else "VDD"
            device, nets = {"model": source["model"], "params": params}, [rail] * 4
        else:
            name = entry.partition("/")[0]
            placed[name] = placed.get(name, 0) + 1
            device, nets = part_of(devices, entry, placed[name] - 1)
        units.append(Unit(layout, f"{entry.replace('/', '_of')}_{next(SERIAL)}", device, nets))
    return units


def part_of(devices, entry, index):
    # "M0/2" is one of two equal parallel parts of M0; "RB/4" is segment
    # index of four equal series parts of RB
    name, _, parts = entry.partition("/")
    if name not in devices:
        raise ValueError(f"{NETLIST}: no device {name} for the floorplan")
    device, parts = devices[name], int(parts or 1)
    params, nets = dict(device["params"]), list(device["nets"])
    if device["model"] == "cap_cmim":
        scale = parts ** -0.5
        params["w"], params["l"] = round(params["w"] * scale, 8), round(params["l"] * scale, 8)
        return {"model": "cap_cmim", "params": params}, nets
    if device["model"] == "rppd":
        params["l"] /= parts
        chain = [nets[0]] + [f"{name}_{k}" for k in range(1, parts)] + [nets[1]]
        return {"model": "rppd", "params": params}, [chain[index], chain[index + 1], nets[2]]
    fingers = int(params.get("ng", 1))
    if fingers % parts:
        raise ValueError(f"{name}: ng = {fingers} does not split into {parts} equal parts")
    params["w"] /= parts
    params["ng"] = fingers // parts
    return {"model": device["model"], "params": params}, nets


def place_row(top, units, y_edge, flip):
    # Units sit edge to edge; the channel side of every unit lines up at y_edge
    pins, x, box = [], 0, db.Box()
    for unit in units:
        y = y_edge - unit.box.top if not flip else y_edge + unit.box.top
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, x, y)
        box += top.insert(db.CellInstArray(unit.cell.cell_index(), trans)).bbox()
        for net, px, py, metal in unit.pins:
            point = trans * db.Point(px, py)
            pins.append((net, point.x, point.y, metal))
        x += unit.width
    return pins, box


def ring(canvas, box, kind):
    # Guard ring of tie diffusion, contacted and strapped on Metal1
    outer = box.enlarged(RING_GAP + RING, RING_GAP + RING)
    inner = box.enlarged(RING_GAP, RING_GAP)
    region = db.Region(outer) - db.Region(inner)
    for layer in ("Activ", "Metal1"):
        canvas.cell.shapes(canvas.index[layer]).insert(region)
    if kind == "p":
        implant = db.Region(outer.enlarged(180, 180)) - db.Region(inner.enlarged(-180, -180))
        canvas.cell.shapes(canvas.index["pSD"]).insert(implant)
    else:
        canvas.box("NWell", outer.left - 400, outer.bottom - 400, outer.right + 400, outer.top + 400)
    pitch = CONT + 180
    for y in (outer.bottom + RING // 2, outer.top - RING // 2):
        canvas.contacts(outer.left + 250, outer.right - 250, y)
    for x in (outer.left + RING // 2, outer.right - RING // 2):
        for k in range((outer.height() - 2 * RING - 400) // pitch):
            canvas.pad("Cont", x, outer.bottom + RING + 200 + k * pitch, CONT)
    return outer


def main():
    ports, devices = read_netlist(NETLIST, TOP)
    for name, device in devices.items():
        rail = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD", "rppd": "VSS"}.get(device["model"])
        if rail and device["nets"][-1] != rail:
            raise ValueError(f"{name}: bulk on {device['nets'][-1]}, the layout ties it to {rail}")

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)

    # Units of every band, and a check that each device is drawn whole
    placed, rows = {}, []
    for nmos, pmos in FLOORPLAN:
        rows.append((units_of(layout, devices, nmos, placed), units_of(layout, devices, pmos, placed)))
    for entry, _ in CAPS:
        name = entry.partition("/")[0]
        placed[name] = placed.get(name, 0) + 1
    for entry in sum((list(n) + list(p) for n, p in FLOORPLAN), []) + [entry for entry, _ in CAPS]:
        name, _, parts = entry.partition("/")
        if entry != "dummy" and placed[name] != int(parts or 1):
            raise ValueError(f"{name}: {placed[name]} parts in the floorplan for {entry}")
    missing = set(devices) - set(placed)
    if missing:
        raise ValueError(f"not in the floorplan: {' '.join(sorted(missing))}")

    # Bands from the bottom: nMOS row, channel, pMOS row
    bands, y_edge = [], 0
    for band, (nmos, pmos) in enumerate(rows):
        nets = {pin[0] for unit in nmos + pmos for pin in unit.pins} | ({"VSS", "VDD"})
        nets |= {net for entry, home in CAPS if home == band for net in devices[entry.partition("/")[0]]["nets"]}
        if bands:
            y_edge = bands[-1]["top"] + RING_GAP + 2 * RING + 1500 + max(unit.box.height() for unit in nmos)
        n_pins, n_box = place_row(top, nmos, y_edge, flip=False)
        n_ring = ring(canvas, n_box, "p")
        channel = y_edge + (len(nets) + 1) * TRACK_PITCH + 2 * (RING + RING_GAP)
        p_pins, p_box = place_row(top, pmos, channel, flip=True)
        p_ring = ring(canvas, p_box, "n")
        n_pins.append(("VSS", n_ring.left + RING // 2, n_ring.top - RING // 2, 1))
        p_pins.append(("VDD", p_ring.left + RING // 2, p_ring.bottom + RING // 2, 1))
        bands.append({"low": n_pins, "high": p_pins, "from": n_ring.top + TRACK_PITCH,
                      "to": p_ring.bottom - TRACK_PITCH, "top": p_ring.top + 400, "edge": channel,
                      "left": min(n_ring.left, p_ring.left) - 400, "right": max(n_ring.right, p_ring.right)})

    # Capacitors beside the bands, their pins facing the channel of their band
    x = max(band["right"] for band in bands) + 3000
    for entry, home in CAPS:
        pins, x = place_cap(canvas, part_of(devices, entry, 0)[0], devices[entry.partition("/")[0]]["nets"],
                            x, bands[home]["edge"])
        bands[home]["high"] += pins

    # Nets that reach more than one band rise in columns left of the bands
    # VSENS takes the outermost column, with VSS beside it
    reach = [{pin[0] for pin in band["low"] + band["high"]} for band in bands]
    shared = {net for net in set().union(*reach) if sum(net in nets for nets in reach) > 1}
    shared = sorted(shared - set(LOW_TRACKS)) + [net for net in LOW_TRACKS[::-1] if net in shared]
    left = min(band["left"] for band in bands)
    column = {net: left - 1000 - k * SLOT for k, net in enumerate(shared)}
    levels = {}
    for band_index, band in enumerate(bands):
        feeds = {net: x for net, x in column.items()
                 if any(p[0] == net for p in band["low"] + band["high"])}
        tracks = route(canvas, band["low"], band["high"], band["from"], band["to"], feeds,
                       ports if band_index == 0 else ())
        for net in feeds:
            levels.setdefault(net, []).append(tracks[net])
    for net, x in column.items():
        canvas.box("Metal3", x - STUB // 2, min(levels[net]), x + STUB // 2, max(levels[net]))

    units = sum(len(nmos) + len(pmos) for nmos, pmos in rows)
    print(f"{TOP}: {len(devices)} devices, {units} units in {len(bands)} bands")
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    if PNG:
        picture(top.bbox())


def picture(box):
    # PNG of the written GDS in the kit's layer colours, for the documents
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS), 0)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.zoom_fit()
    width = 1400
    view.save_image(PNG, width, int(width * box.height() / box.width()) + 40)


def place_cap(canvas, device, nets, x, y):
    # MIM with its bottom plate (Metal5) and top plate (TopMetal1) brought out
    # as Metal5 pins on the channel side
    params = device["params"]
    layout = canvas.layout
    pcell = kit_cell(layout, "cmim", {
        "w": f"{params['w'] * 1e6:.4g}u", "l": f"{params['l'] * 1e6:.4g}u"})
    plate = pcell.bbox_per_layer(layout.find_layer(*LAYERS["Metal5"]))
    island = 2000
    origin = db.Point(x + island + 1000 - plate.left, y + 2000 - plate.bottom)
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(origin)))
    plate = plate.moved(origin - db.Point(0, 0))
    top_plate = pcell.bbox_per_layer(layout.find_layer(*LAYERS["TopMetal1"])).moved(origin - db.Point(0, 0))

    # Top plate: TopMetal1 tab to a Metal5 island left of the bottom plate
    x_island = x + island // 2
    y_tab = top_plate.bottom + 1000
    canvas.box("TopMetal1", x_island - 900, y_tab - 900, top_plate.left + 1000, y_tab + 900)
    canvas.box("Metal5", x_island - 500, y_tab - 500, x_island + 500, y_tab + 500)
    canvas.pad("TopVia1", x_island, y_tab, 420)
    canvas.box("Metal5", x_island - STUB // 2, y, x_island + STUB // 2, y_tab)

    # Bottom plate: its own Metal5, down to the channel edge
    x_plate = plate.left + 500
    canvas.box("Metal5", x_plate - STUB // 2, y, x_plate + STUB // 2, plate.bottom)
    top_net, bottom_net = nets
    return [(top_net, x_island, y, 5), (bottom_net, x_plate, y, 5)], plate.right + 3000


def route(canvas, low_pins, high_pins, y_low, y_high, feeds, ports):
    # One Metal4 track a net span, packed left edge first; Metal3 stubs from
    # below and Metal5 stubs from above, so the two sides never meet. Feeds
    # are Metal3 columns that join the same net in other channels.
    spans = {}
    for net, x in [(pin[0], pin[1]) for pin in low_pins + high_pins] + list(feeds.items()):
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    # The output runs between the ground ring and the ground track, and the
    # mirror gates run at the top beside the supply track, so that no net
    # couples supply ripple into VSENS or between a gate and its source
    low = [[(spans[net][1], net)] for net in LOW_TRACKS if net in spans]
    high = [[(spans[net][1], net)] for net in HIGH_TRACKS if net in spans]
    tracks = []
    for net in sorted(spans, key=lambda net: spans[net][0]):
        left, right = spans[net]
        if net in LOW_TRACKS + HIGH_TRACKS:
            continue
        for track in tracks:
            if track[-1][0] + VIA_PAD + 400 < left:
                track.append((right, net))
                break
        else:
            tracks.append([(right, net)])
    tracks = low + tracks + high
    y_of = {}
    for k, track in enumerate(tracks):
        for _, net in track:
            y_of[net] = y_low + k * TRACK_PITCH
    if tracks and y_low + (len(tracks) - 1) * TRACK_PITCH > y_high:
        raise ValueError(f"{len(tracks)} tracks do not fit the channel from {y_low} to {y_high}")

    for net, (left, right) in spans.items():
        y = y_of[net]
        canvas.box("Metal4", left - VIA_PAD // 2, y - TRACK // 2, right + VIA_PAD // 2, y + TRACK // 2)
        if net in ports:
            canvas.label(net, left + VIA_PAD, y)
    for net, x, y, metal in low_pins:
        if metal < 3:
            canvas.via(metal, 3, x, y)
        canvas.box("Metal3", x - STUB // 2, y, x + STUB // 2, y_of[net])
        canvas.via(3, 4, x, y_of[net])
    for net, x, y, metal in high_pins:
        if metal < 5:
            canvas.via(metal, 5, x, y)
        canvas.box("Metal5", x - STUB // 2, y_of[net], x + STUB // 2, y)
        canvas.via(4, 5, x, y_of[net])
    for net, x in feeds.items():
        canvas.via(3, 4, x, y_of[net])
    return y_of

try:
    main()
except (ValueError, OSError) as error:
    print(f"ts_sensor.py: {error}", file=sys.stderr)
    sys.exit(1)
