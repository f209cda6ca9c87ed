# ============================================================================
# margin.py   Saturation margins of a cell's MOS devices
# ============================================================================

import argparse
import re
from pathlib import Path
from typing import NamedTuple

from measure.data import MeasureError, report, resolve, run

MOS_MODEL       = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
PARAMETERS      = ("vds", "vdss", "ids")


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    model: str

    def key(self):
        return self.model, self.gate, frozenset((self.drain, self.source))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def mos_devices(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not a text file"
        raise MeasureError(f"{path}: cannot read ({reason})") from None

    devices, inside, found = [], False, False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            if found:
                raise MeasureError(f"{path}: subcircuit {cell} is defined twice")
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            words = [field for field in fields if "=" not in field]
            if MOS_MODEL.match(words[-1]):
                if len(words) != 6:
                    raise MeasureError(f"{path}: {fields[0]} has {len(words) - 2} terminals, 4 expected")
                name, drain, gate, source, _, model = (word.lower() for word in words)
                devices.append(Device(name, drain, gate, source, model))

    if not found:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise MeasureError(f"{path}: subcircuit {cell} holds no MOS device")
    return devices


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
# ngspice's show with altshow set prints one block for each device: its full
# name and a colon, its model, then one line for each parameter.

def parse_show(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not a text file"
        raise MeasureError(f"{path}: cannot read ({reason})") from None

    blocks, current = {}, None
    for line in text.splitlines():
        if re.match(r"^\S+:$", line):
            name = line[:-1].lower()
            if name in blocks:
                raise MeasureError(f"{path}: device {name} appears twice")
            current = blocks[name] = {}
            continue
        fields = line.split()
        if current is not None and len(fields) == 2 and fields[0].lower() in PARAMETERS:
            try:
                current[fields[0].lower()] = float(fields[1])
            except ValueError:
                current[fields[0].lower()] = None
    if not blocks:
        raise MeasureError(f"{path}: no device blocks, run show with altshow set")
    return blocks


def instance_values(blocks, instance, device, path):
    prefix = f"{instance.lower()}.{device.name}."
    found = [values for name, values in blocks.items() if name.partition(".")[2].startswith(prefix)]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} operating points for {instance}.{device.name}, 1 expected")
    values = found[0]
    for parameter in PARAMETERS:
        if values.get(parameter) is None:
            raise MeasureError(f"{path}: no number for {parameter} of {instance}.{device.name}")
    return values


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

def match(schematic, simulated):
    by_key = {}
    for device in schematic:
        if device.key() in by_key:
            raise MeasureError(f"{by_key[device.key()].name} and {device.name} share their nets, "
                               "so they cannot be told apart")
        by_key[device.key()] = device

    # Dummies of a drawn layout have drain and source on one net
    groups = {device.name: [] for device in schematic}
    for device in simulated:
        if device.drain == device.source:
            continue
        if device.key() not in by_key:
            raise MeasureError(f"{device.name} (drain {device.drain}, gate {device.gate}, source {device.source}) "
                               "matches no device of the schematic")
        groups[by_key[device.key()].name].append(device)
    return groups


def measure(schematic, simulated, blocks, instance, skip, path):
    names = {device.name for device in schematic}
    unknown = sorted(set(skip) - names)
    if unknown:
        raise MeasureError(f"skipped devices {', '.join(unknown)} are not in the schematic")

    figures, least = {}, None
    for name, devices in match(schematic, simulated).items():
        if name in skip:
            continue
        if not devices:
            raise MeasureError(f"{name} of the schematic has no instance in the simulated netlist")

        margins = []
        for device in devices:
            values = instance_values(blocks, instance, device, path)
            margins.append((abs(values["vds"]) - abs(values["vdss"]), values))
        margin, worst = min(margins, key=lambda item: item[0])

        label = name[1:] if name.startswith("x") else name
        figures[f"vds_{label}_v"] = abs(worst["vds"])
        figures[f"vdsat_{label}_v"] = abs(worst["vdss"])
        figures[f"margin_{label}_v"] = margin
        figures[f"id_{label}_ua"] = sum(abs(values["ids"]) for _, values in margins) * 1e6
        least = margin if least is None else min(least, margin)

    if least is None:
        raise MeasureError("every device is skipped, nothing to judge")
    return {"margin_min_v": least, **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least margin between VDS and VDSAT over a cell's MOS devices.")
    parser.add_argument("op", help="output of show with altshow set, after an operating point")
    parser.add_argument("--netlist", required=True, help="the netlist that was simulated")
    parser.add_argument("--schematic", required=True, help="the cell's schematic, relative to the project")
    parser.add_argument("--cell", required=True, help="subcircuit name")
    parser.add_argument("--instance", required=True, help="instance of the cell in the deck")
    parser.add_argument("--skip", default="", help="schematic devices out of saturation by design, with commas")
    args = parser.parse_args(argv)

    skip = {name.strip().lower() for name in args.skip.split(",") if name.strip()}
    schematic = mos_devices(args.schematic, args.cell)
    simulated = mos_devices(resolve(args.netlist), args.cell)
    op = resolve(args.op)
    report(measure(schematic, simulated, parse_show(op), args.instance, skip, op))


if __name__ == "__main__":
    run(main)
