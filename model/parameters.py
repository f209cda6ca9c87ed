# ============================================================================
# parameters.py   Model parameters from block runs at one corner
# ============================================================================
# Each run includes the corner's kit header and cell netlist and runs in its
# own folder. Every value is read back from the run's output and checked,
# and a missing or garbled line stops the bench.

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure.data import MeasureError, read_table
from transient import VREFN, VREFP, VREFX, simulate

# ----------------------------------------------------------------------------
# Levels of the modulator's benches
# ----------------------------------------------------------------------------
FCLK                = 1.0e6

# The corners carry no mismatch, so the comparator has no offset there
OFFSET              = 0.0

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
T_LOW, T_HIGH, T_STEP = -40.0, 125.0, 5.0
ILOAD                 = 0.1e-6       # A, about the sampler's mean current
F_GAIN                = 1.0          # Hz, below every OTA's output pole
F_CAP                 = 1.0e6        # Hz
F_OUT                 = 1.0e6        # Hz, the rate of the sampler's kicks
LBREAK                = 1e12         # H
CGROUND               = 1.0          # F
RHOLD                 = 10e6         # Ohm

SIDES     = ("ws1", "wd1", "wi1", "ws2", "wd2", "wi2")
CAPACITOR = {"ws1": "CS1", "wd1": "CDAC1", "wi1": "CI1", "ws2": "CS2", "wd2": "CDAC2", "wi2": "CI2"}
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Sweep:
    temperature: np.ndarray
    vsens: np.ndarray
    rout: np.ndarray
    cout: float = 0.0

    def at(self, temperature):
        if not self.temperature[0] <= temperature <= self.temperature[-1]:
            raise MeasureError(f"{temperature:g} C lies outside the sensor sweep")
        return (float(np.interp(temperature, self.temperature, self.vsens)),
                float(np.interp(temperature, self.temperature, self.rout)))

    def write(self, path):
        rows = [f"{t:8.3f}  {v:.12e}  {r:.12e}" for t, v, r in zip(self.temperature, self.vsens, self.rout)]
        Path(path).write_text("\n".join(rows) + "\n")
        return Path(path)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def figures(text, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{source}: {len(found)} lines give {name}, exactly one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{source}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} = {found[0]} is not a finite number")
        values[name] = value
    return values


def sides(text, source="ip/ts_modulator.sp"):
    # Continuation lines join the line above; only .param lines outside
    # every subcircuit count
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    depth, found = 0, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line.split("$")[0]):
                if name.lower() in SIDES:
                    if name.lower() in found:
                        raise MeasureError(f"{source}: {name} is set twice")
                    found[name.lower()] = value

    result = {}
    for name in SIDES:
        if name not in found:
            raise MeasureError(f"{source}: no file-level .param gives {name}")
        match = re.fullmatch(rf"({NUMBER})u", found[name], re.I)
        if not match:
            raise MeasureError(f"{source}: {name} = {found[name]} is not a side in um")
        result[name] = float(match[1]) * 1e-6
        if not 0 < result[name] < 1e-3:
            raise MeasureError(f"{source}: {name} = {found[name]} is not a capacitor side")
    return result


def sensor_table(path, cout=0.0):
    table = read_table(path, ("vsens", "vload"))
    table.rows = table.rows[np.argsort(table.scale, kind="stable")]
    temperature = table.scale
    expected = np.arange(T_LOW, T_HIGH + T_STEP / 2, T_STEP)
    if len(temperature) != len(expected) or np.max(np.abs(temperature - expected)) > 1e-6:
        raise MeasureError(f"{path}: temperatures are not {T_LOW:g} to {T_HIGH:g} C in {T_STEP:g} C steps")

    vsens, vload = table.column("vsens"), table.column("vload")
    rout = (vsens - vload) / ILOAD
    if np.any(vsens <= 0):
        raise MeasureError(f"{path}: the sensor output is not positive at every temperature")
    if np.any(rout <= 0):
        raise MeasureError(f"{path}: the loaded output does not fall below the unloaded one at every temperature")
    return Sweep(temperature, vsens, rout, cout)


def output_capacitance(text, source="sensor.log"):
    values = figures(text, ("cout", "rout_ac"), source)
    if not 0.1e-12 < values["cout"] < 1e-9:
        raise MeasureError(f"{source}: sensor output capacitance {values['cout']:g} F is out of range")
    if not values["rout_ac"] > 0:
        raise MeasureError(f"{source}: sensor output resistance at {F_OUT:g} Hz is {values['rout_ac']:g} Ohm")
    return values["cout"]


# ----------------------------------------------------------------------------
# Sensor, DC sweep of temperature
# ----------------------------------------------------------------------------
# The output resistance is the step of a small DC load, and the output
# capacitance the admittance at F_OUT, taken at the corner's temperature
# before the sweep. The sweep runs downwards, because at fast_hot the
# extracted pair's first point at -40 C needs gmin stepping, which logs a
# singular matrix, and from 125 C every corner steps through cleanly.

def sensor_deck(header, netlist):
    return f"""* sensor output and output resistance over temperature
.include {header}
.include {netlist}

XOPEN VDD 0 VOPEN ts_sensor
XLOAD VDD 0 VLOAD ts_sensor
VDD   VDD 0 {{vdd}}
ILOAD VLOAD 0 {ILOAD:g}
IAC   0 VOPEN dc 0 ac 1

.control
ac lin 1 {F_OUT:g} {F_OUT:g}
let yout = 1/v(vopen)
let cout = imag(yout)/(2*pi*{F_OUT:g})
let rout_ac = 1/real(yout)
echo "cout = $&cout"
echo "rout_ac = $&rout_ac"
set wr_singlescale
set wr_vecnames
dc temp {T_HIGH:g} {T_LOW:g} {-T_STEP:g}
let vsens = v(vopen)
let vload = v(vload)
wrdata sensor.dat vsens vload
.endc
.end
"""


def sensor_sweep(folder, header, netlist):
    folder = Path(folder) / "sensor"
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "sensor", sensor_deck(header, netlist))
    return sensor_table(folder / "sensor.dat", output_capacitance(log))


# ----------------------------------------------------------------------------
# OTA open-loop gain
# ----------------------------------------------------------------------------
# Both OTAs take their bias and levels from ts_bias as in the modulator, with
# their phases held in P2. The loop is closed for the operating point by an
# inductor from each output to the opposite input, shifted to the input
# common mode, and opened at F_GAIN by a large capacitor on the return node.
# The switched-capacitor CMFB's only DC path is a sink of tens of pA,
# which would leave CMC near VSS, so CMC is held where the switched network
# settles.

def ota_deck(header, netlist):
    blocks = []
    for k in (1, 2):
        blocks.append(f"""XOTA{k} VDD 0 G{k}P G{k}N O{k}P O{k}N IB{k} VCMO P1 P1B P2 P2B ts_ota
VZ{k}P G{k}P R{k}P dc 0 ac 0.5
VZ{k}N R{k}N G{k}N dc 0 ac 0.5
L{k}P  O{k}N S{k}P {LBREAK:g}
E{k}P  S{k}P R{k}P VCMO VCMI 1
L{k}N  O{k}P S{k}N {LBREAK:g}
E{k}N  S{k}N R{k}N VCMO VCMI 1
C{k}P  R{k}P 0 {CGROUND:g}
C{k}N  R{k}N 0 {CGROUND:g}
ECM{k} H{k} 0 vol='v(xota{k}.vbn) + 0.5*(v(o{k}p) + v(o{k}n)) - v(vcmo)'
RCM{k} H{k} xota{k}.cmc {RHOLD:g}
""")
    measures = []
    for k in (1, 2):
        measures.append(f"""let gain{k} = abs((v(o{k}p) - v(o{k}n))/(v(g{k}p) - v(g{k}n)))
echo "gain{k} = $&gain{k}"
""")
    inputs = []
    for k in (1, 2):
        inputs.append(f"""let cin{k} = imag(-i(vz{k}p)/v(g{k}p))/(2*pi*{F_CAP:g})
echo "cin{k} = $&cin{k}"
""")
    return f"""* open-loop DC gain and input capacitance of both OTAs
.include {header}
.include {netlist}

VDD   VDD  0 {{vdd}}
VRP   VRPS 0 {VREFP}
RRP   VRPS VREFP 1k
VRN   VRNS 0 {VREFN}
RRN   VRNS VREFN 1k
XBIAS VDD 0 VREFP VREFN IB1 IB2 VCMO VCMI ts_bias

VP1   P1  0 0
VP1B  P1B 0 {{vdd}}
VP2   P2  0 {{vdd}}
VP2B  P2B 0 0

{"".join(blocks)}
.control
op
let cmo1 = (v(o1p) + v(o1n))/2
let cmo2 = (v(o2p) + v(o2n))/2
echo "cmo1 = $&cmo1"
echo "cmo2 = $&cmo2"
ac lin 1 {F_GAIN:g} {F_GAIN:g}
{"".join(measures)}ac lin 1 {F_CAP:g} {F_CAP:g}
{"".join(inputs)}.endc
.end
"""


def ota_values(text, vdd, source="ota.log"):
    values = figures(text, ("cmo1", "cmo2", "gain1", "gain2", "cin1", "cin2"), source)
    for k in (1, 2):
        if not 0.2 * vdd < values[f"cmo{k}"] < 0.8 * vdd:
            raise MeasureError(f"{source}: OTA{k} output common mode {values[f'cmo{k}']:.3f} V, "
                               f"the CMFB did not settle")
        if not values[f"gain{k}"] > 1:
            raise MeasureError(f"{source}: OTA{k} gain {values[f'gain{k}']:g} is not above 1")
        if not 0 <= values[f"cin{k}"] < 10e-12:
            raise MeasureError(f"{source}: OTA{k} input capacitance {values[f'cin{k}']:g} F is out of range")
    return values


def ota_gains(folder, header, netlist, vdd):
    folder = Path(folder) / "ota"
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "ota", ota_deck(header, netlist))
    return ota_values(log, vdd)


# ----------------------------------------------------------------------------
# Capacitors of the modulator
# ----------------------------------------------------------------------------
# The kit's cap_cmim at the corner, with the sides of ts_modulator.sp, so
# that the corner's capacitor section counts.

def cap_deck(header, netlist, size):
    lines = []
    for name in SIDES:
        lines.append(f"X{name.upper()} N{name.upper()} 0 cap_cmim w={size[name]:.6g} l={size[name]:.6g}")
        lines.append(f"V{name.upper()} N{name.upper()} 0 dc 0 ac 1")
    measures = []
    for name in SIDES:
        measures.append(f'let c_{name} = imag(-i(v{name}))/(2*pi*{F_CAP:g})\necho "c_{name} = $&c_{name}"')
    body, text = "\n".join(lines), "\n".join(measures)
    return f"""* capacitance of the modulator's cap_cmim
.include {header}
.include {netlist}

{body}

.control
ac lin 1 {F_CAP:g} {F_CAP:g}
{text}
.endc
.end
"""


def cap_values(text, size, source="cmim.log"):
    values = figures(text, [f"c_{name}" for name in SIDES], source)
    result = {}
    for name in SIDES:
        value = values[f"c_{name}"]

        # The kit's cap_cmim is near 1.5 fF/um2
        area = size[name] * size[name] * 1e12
        if not 0.5e-15 * area < value < 5e-15 * area:
            raise MeasureError(f"{source}: c_{name} = {value:g} F is far from a {area:.0f} um2 cap_cmim")
        result[CAPACITOR[name]] = value
    return result


def capacitors(folder, header, netlist):
    size = sides((ROOT / "ip" / "ts_modulator.sp").read_text())
    folder = Path(folder) / "cmim"
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "cmim", cap_deck(header, netlist, size))
    return cap_values(log, size)


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner(folder, header, netlist, vdd):
    sweep = sensor_sweep(folder, header, netlist)
    ota = ota_gains(folder, header, netlist, vdd)
    parameters = capacitors(folder, header, netlist)
    parameters.update({
        "GAIN1":  ota["gain1"],
        "GAIN2":  ota["gain2"],
        "CP1":    ota["cin1"],
        "CP2":    ota["cin2"],
        "COUT":   sweep.cout,
        "VREFP":  VREFP,
        "VREFN":  VREFN,
        "VREFX":  VREFX,
        "OFFSET": OFFSET,
        "FCLK":   FCLK,
    })
    return parameters, sweep
