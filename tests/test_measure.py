# ============================================================================
# test_measure.py   Known-answer tests of the measure package
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import density, levels, margin, offset, psrr, startup, supply, trim
from measure.data import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
TEMPERATURES = np.arange(-40.0, 126.0, 5.0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_table(path, names, *columns):
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .10e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"bad figure line: {line!r}"
        values[match[1]] = float(match[2])
    return values


def run_main(module, capsys, *args):
    module.main([str(arg) for arg in args])
    return figures(capsys.readouterr().out)


def fails(module, capsys, *args, match=None):
    with pytest.raises(MeasureError, match=match):
        module.main([str(arg) for arg in args])
    assert capsys.readouterr().out == ""


def run_cli(module, *args, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def approx(value):
    return pytest.approx(value, rel=1e-5, abs=1e-9)


def pwl(time, points):
    corners = np.array(points, dtype=float)
    return np.interp(time, corners[:, 0], corners[:, 1])


def time_grid(step, stop, *breakpoints):
    grid = np.concatenate([np.arange(0.0, stop, step), [stop], *breakpoints])
    return np.unique(np.round(grid, 15))


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_picks_columns_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" temp-sweep        v(vs)             vsens\n"
                    "-4.0000000000e+01  6.8000000000e-01  1.0000000000e+00\n"
                    "\n"
                    " 1.2500000000e+02  3.5000000000e-01  2.0000000000e+00\n")
    table = read_table(path, ["vsens", "V(VS)"])
    assert table.scale.tolist() == [-40.0, 125.0]
    assert table.column("v(vs)").tolist() == [0.68, 0.35]
    assert table.column("vsens").tolist() == [1.0, 2.0]


GOOD_ROW = " 0.0000000000e+00  6.0000000000e-01\n"

BAD_FILES = {
    "empty":        ("", "empty"),
    "blank":        ("\n  \n", "empty"),
    "header only":  (" temp-sweep  vsens\n", "data rows"),
    "one row":      (" temp-sweep  vsens\n" + GOOD_ROW, "data rows"),
    "nan":          (" temp-sweep  vsens\n" + GOOD_ROW + " 1.0e+00  nan\n", "not a finite number"),
    "garbage":      (" temp-sweep  vsens\n" + GOOD_ROW + " 1.0e+00  ******\n", "not a finite number"),
    "infinite":     (" temp-sweep  vsens\n" + GOOD_ROW + " 1.0e+00  inf\n", "not a finite number"),
    "short row":    (" temp-sweep  vsens\n" + GOOD_ROW + " 1.0e+00\n", "1 values for 2 columns"),
    "long row":     (" temp-sweep  vsens\n" + GOOD_ROW + " 1.0e+00  2.0e+00  3.0e+00\n", "3 values"),
    "no header":    (GOOD_ROW + GOOD_ROW, "column names"),
    "no column":    (" temp-sweep  v(vs)\n" + GOOD_ROW + GOOD_ROW, "no column 'vsens'"),
    "complex":      (" temp-sweep  vsens  vsens\n 0.0  1.0  0.0\n 1.0  1.0  0.0\n", "appears 2 times"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_reader_rejects_bad_file(tmp_path, capsys, case):
    text, message = BAD_FILES[case]
    path = tmp_path / "bad.dat"
    path.write_text(text)
    fails(trim, capsys, path, match=re.escape(message))


def test_reader_rejects_missing_file(tmp_path, capsys):
    fails(trim, capsys, tmp_path / "absent.dat", match="cannot read")


def test_cli_resolves_against_signoff_dir(tmp_path):
    write_table(tmp_path / "sensor_dc.dat", ["temp-sweep", "vsens"], TEMPERATURES, 0.6 - 2e-3 * TEMPERATURES)
    result = run_cli("trim", "sensor_dc.dat", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["slope_mv_per_k"] == approx(-2.0)
    assert values["nonlinearity_c"] == approx(0.0)


def test_cli_failure_is_one_line_and_prints_nothing(tmp_path):
    (tmp_path / "sensor_dc.dat").write_text(" temp-sweep  vsens\n")
    result = run_cli("trim", "sensor_dc.dat", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1

    result = run_cli("trim", "sensor_dc.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# ----------------------------------------------------------------------------
# Two-point trim
# ----------------------------------------------------------------------------
# For vsens = a + b T + c T^2 the trimmed error is c T (T - 100) / (b + 100 c),
# largest at -40 C where T (T - 100) = 5600.

@pytest.mark.parametrize("b, c", [(-2e-3, 1e-6), (1.5e-3, -2e-6)])
def test_trim_quadratic(tmp_path, capsys, b, c):
    vsens = 0.6 + b * TEMPERATURES + c * TEMPERATURES**2
    path = write_table(tmp_path / "dc.dat", ["temp-sweep", "vsens"], TEMPERATURES, vsens)
    values = run_main(trim, capsys, path)

    assert values["nonlinearity_c"] == approx(5600 * abs(c) / abs(b + 100 * c))
    assert values["slope_mv_per_k"] == approx((b + 100 * c) * 1e3)
    assert values["vsens_0_v"] == approx(0.6)
    assert values["vsens_100_v"] == approx(0.6 + 100 * b + 1e4 * c)
    assert values["vsens_min_v"] == approx(vsens.min())
    assert values["vsens_max_v"] == approx(vsens.max())


def test_trim_descending_sweep_and_other_column(tmp_path, capsys):
    temperature = TEMPERATURES[::-1]
    vsens = 0.6 - 2e-3 * temperature + 1e-6 * temperature**2
    path = write_table(tmp_path / "dc.dat", ["temp-sweep", "v(vs)"], temperature, vsens)
    values = run_main(trim, capsys, path, "--column", "v(vs)")
    assert values["nonlinearity_c"] == approx(5600e-6 / 1.9e-3)
    assert values["slope_mv_per_k"] == approx(-1.9)


def test_trim_interpolates_off_grid(tmp_path, capsys):
    temperature = np.append(np.arange(-40.0, 125.0, 6.0), 125.0)
    assert 0.0 not in temperature and 100.0 not in temperature
    path = write_table(tmp_path / "dc.dat", ["temp-sweep", "vsens"], temperature, 0.55 - 1.8e-3 * temperature)
    values = run_main(trim, capsys, path)
    assert values["vsens_0_v"] == approx(0.55)
    assert values["vsens_100_v"] == approx(0.37)
    assert values["nonlinearity_c"] == approx(0.0)


def test_trim_ignores_points_outside_range(tmp_path, capsys):
    temperature = np.arange(-60.0, 151.0, 5.0)
    vsens = 0.6 - 2e-3 * temperature + 1e-6 * temperature**2
    path = write_table(tmp_path / "dc.dat", ["temp-sweep", "vsens"], temperature, vsens)
    values = run_main(trim, capsys, path)
    assert values["nonlinearity_c"] == approx(5600e-6 / 1.9e-3)
    assert values["vsens_max_v"] == approx(0.6816)
    assert values["vsens_min_v"] == approx(0.365625)


@pytest.mark.parametrize("temperature, slope, message", [
    (np.arange(-30.0, 126.0, 5.0), -2e-3, "must cover"),
    (np.arange(-40.0, 121.0, 5.0), -2e-3, "must cover"),
    (TEMPERATURES, 0.0, "below 0.1 mV/K"),
    (TEMPERATURES, 5e-5, "below 0.1 mV/K"),
    (np.sort(np.append(TEMPERATURES, 50.0)), -2e-3, "repeat"),
])
def test_trim_rejects_bad_sweep(tmp_path, capsys, temperature, slope, message):
    path = write_table(tmp_path / "dc.dat", ["temp-sweep", "vsens"], temperature, 0.6 + slope * temperature)
    fails(trim, capsys, path, match=message)


# ----------------------------------------------------------------------------
# Supply shift
# ----------------------------------------------------------------------------
# vsens = 0.6 - 2 mV/K T + (vdd - 1.2) s(T), so the shift over 1.08 to 1.32 V
# is 0.24 |s(T)| and the slope at 1.2 V is exactly -2 mV/K.

def supply_grid(supplies, sensitivity, temperatures=None, seed=1):
    rows = []
    for vdd in supplies:
        sweep = TEMPERATURES if temperatures is None else temperatures[vdd]
        for temperature in sweep:
            rows.append((temperature, vdd, 0.6 - 2e-3 * temperature + (vdd - 1.2) * sensitivity(temperature)))
    rows = np.array(rows)
    return rows[np.random.default_rng(seed).permutation(len(rows))].T


@pytest.mark.parametrize("sensitivity, worst", [
    (lambda t: 0.05 + 1e-3 * t, 0.175),
    (lambda t: 0.05 - 1e-3 * t, 0.09),
])
@pytest.mark.parametrize("supplies", [(1.08, 1.2, 1.32), (1.32, 1.08, 1.2)])
def test_supply_shift(tmp_path, capsys, sensitivity, worst, supplies):
    temperature, vdd, vsens = supply_grid(supplies, sensitivity)
    path = write_table(tmp_path / "supply.dat", ["temp-sweep", "vdd", "vsens"], temperature, vdd, vsens)
    values = run_main(supply, capsys, path)

    shift = 0.24 * worst
    assert values["shift_mv"] == approx(shift * 1e3)
    assert values["slope_mv_per_k"] == approx(-2.0)
    assert values["shift_c"] == approx(shift / 2e-3)
    assert values["psrr_dc_db"] == approx(20 * math.log10(0.24 / shift))


def test_supply_groups_by_millivolt_and_uneven_grids(tmp_path, capsys):
    # Two supplies tie for the middle, so the lower one gives the slope
    temperatures = {1.08: TEMPERATURES, 1.32: np.append(np.arange(-40.0, 125.0, 7.0), 125.0)}
    temperature, vdd, vsens = supply_grid((1.08, 1.32), lambda t: 0.05 + 1e-3 * t, temperatures)
    vdd = vdd + 2e-4 * np.sin(np.arange(len(vdd)))
    path = write_table(tmp_path / "supply.dat", ["temp-sweep", "vdd", "vsens"], temperature, vdd, vsens)
    values = run_main(supply, capsys, path)

    assert values["slope_mv_per_k"] == approx(-2.12)
    assert values["shift_mv"] == approx(42.0)
    assert values["shift_c"] == approx(42.0 / 2.12)


@pytest.mark.parametrize("supplies, temperatures, sensitivity, message", [
    ((1.2,), None, lambda t: 0.05, "single supply"),
    ((1.08, 1.32), {1.08: TEMPERATURES, 1.32: np.arange(-40.0, 91.0, 5.0)}, lambda t: 0.05, "must cover"),
    ((1.08, 1.32), None, lambda t: 0.0, "does not move"),
])
def test_supply_rejects_bad_grid(tmp_path, capsys, supplies, temperatures, sensitivity, message):
    temperature, vdd, vsens = supply_grid(supplies, sensitivity, temperatures)
    path = write_table(tmp_path / "supply.dat", ["temp-sweep", "vdd", "vsens"], temperature, vdd, vsens)
    fails(supply, capsys, path, match=message)


def test_supply_needs_vdd_column(tmp_path, capsys):
    path = write_table(tmp_path / "supply.dat", ["temp-sweep", "vsens"], TEMPERATURES, 0.6 - 2e-3 * TEMPERATURES)
    fails(supply, capsys, path, match="no column 'vdd'")


# ----------------------------------------------------------------------------
# PSRR
# ----------------------------------------------------------------------------
# File "lowpass" has 40 dB at DC and a pole at 1 kHz. File "rising" has 60 dB
# at DC and a zero at 100 kHz, so 60 - 10 log10(101) dB at 1 MHz and less
# beyond, which must not count.

FREQUENCIES = np.logspace(0, 7, 71)


def psrr_file(path, gain, frequency=FREQUENCIES, column="gain"):
    return write_table(path, ["frequency", column], frequency, gain(frequency))


def lowpass(f):
    return 0.01 / np.sqrt(1 + (f / 1e3) ** 2)


def rising(f):
    return 1e-3 * np.sqrt(1 + (f / 1e5) ** 2)


@pytest.mark.parametrize("order", [("lowpass", "rising"), ("rising", "lowpass")])
def test_psrr_worst_over_files(tmp_path, capsys, order):
    files = {"lowpass": psrr_file(tmp_path / "cold.dat", lowpass), "rising": psrr_file(tmp_path / "hot.dat", rising)}
    values = run_main(psrr, capsys, *(files[name] for name in order))

    assert values["psrr_min_db"] == approx(60 - 10 * math.log10(101))
    assert values["psrr_1mhz_db"] == approx(60 - 10 * math.log10(101))
    assert values["psrr_dc_db"] == approx(40 - 10 * math.log10(1 + 1e-6))
    assert values["f_worst_hz"] == approx(1e6)


def test_psrr_worst_at_low_frequency(tmp_path, capsys):
    values = run_main(psrr, capsys, psrr_file(tmp_path / "a.dat", lowpass, column="mag"), "--column", "mag")
    assert values["psrr_min_db"] == approx(40 - 10 * math.log10(1 + 1e-6))
    assert values["f_worst_hz"] == approx(1.0)
    assert values["psrr_1mhz_db"] == approx(40 + 10 * math.log10(1 + 1e6))


def test_psrr_interpolates_in_log_frequency(tmp_path, capsys):
    # A gain rising as f has PSRR linear in log f, 40 dB at 1 MHz
    frequency = 10 ** (0.25 + np.arange(38) / 6)
    assert not np.any(np.isclose(frequency, 1e6))
    values = run_main(psrr, capsys, psrr_file(tmp_path / "a.dat", lambda f: 1e-8 * f, frequency))
    assert values["psrr_1mhz_db"] == approx(40.0)
    assert values["psrr_min_db"] == approx(40.0)
    assert values["psrr_dc_db"] == approx(160 - 20 * 0.25)


@pytest.mark.parametrize("frequency, gain, message", [
    (np.logspace(1.3, 7, 60), rising, "above 10 Hz"),
    (np.logspace(0, 5.7, 60), rising, "below 1e\\+06 Hz"),
    (FREQUENCIES, lambda f: np.where(f > 1e4, 0.0, 1e-3), "positive magnitude"),
    (FREQUENCIES, lambda f: -rising(f), "positive magnitude"),
])
def test_psrr_rejects_bad_sweep(tmp_path, capsys, frequency, gain, message):
    good = psrr_file(tmp_path / "good.dat", rising)
    bad = psrr_file(tmp_path / "bad.dat", gain, frequency)
    fails(psrr, capsys, good, bad, match=message)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
# Piecewise-linear records, so every band entry is exact. The operating
# point puts vsens at 0.5 V, where both records end unless told otherwise.

def startup_file(path, stop, vsens, ibias, icore, ibranch):
    corners = [point[0] for points in (vsens, ibias, icore, ibranch) for point in points]
    time = time_grid(stop / 1000, stop, corners)
    return write_table(path, ["time", "vsens", "ibias", "icore", "ibranch"],
                       time, pwl(time, vsens), pwl(time, ibias), pwl(time, icore), pwl(time, ibranch))


def fast_file(path, ibias_final=5e-6, vsens_glitch=False, vsens_final=0.5, ibranch_final=6e-6):
    vsens = [(0, 0), (4e-6, vsens_final), (10e-6, vsens_final)]
    if vsens_glitch:
        vsens = [(0, 0), (4e-6, 0.5), (7.9e-6, 0.5), (8e-6, 0.48), (8.1e-6, 0.5), (10e-6, 0.5)]
    ibias = [(0, 0), (0.5e-6, 0), (1e-6, 1.2 * ibias_final), (6e-6, ibias_final), (10e-6, ibias_final)]
    icore = [(0, 0), (2e-6, 10e-6), (10e-6, 10e-6)]
    ibranch = [(0, 0), (3e-6, ibranch_final), (10e-6, ibranch_final)]
    return startup_file(path, 10e-6, vsens, ibias, icore, ibranch)


def slow_file(path, ibias_final=4e-6, vsens_final=0.5, ibranch_final=7e-6):
    vsens = [(0, 0), (130e-6, vsens_final), (150e-6, vsens_final)]
    ibias = [(0, 0), (100e-6, ibias_final), (150e-6, ibias_final)]
    icore = [(0, 0), (110e-6, 8e-6), (150e-6, 8e-6)]
    ibranch = [(0, 0), (120e-6, ibranch_final), (150e-6, ibranch_final)]
    return startup_file(path, 150e-6, vsens, ibias, icore, ibranch)


def op_file(path, vsens=0.5):
    path.write_text(f" v(vdda)  vsens\n 1.2  {vsens!r}\n")
    return path


def startup_args(tmp_path, fast=None, slow=None, op=None, fast_end=1e-6, slow_end=100e-6):
    return ["--fast", fast or fast_file(tmp_path / "fast.dat"), "--fast-ramp-end", fast_end,
            "--slow", slow or slow_file(tmp_path / "slow.dat"), "--slow-ramp-end", slow_end,
            "--op", op or op_file(tmp_path / "op.dat")]


def test_startup_settling(tmp_path, capsys):
    values = run_main(startup, capsys, *startup_args(tmp_path))

    # ibias overshoots to 6 uA and enters 5.05 uA at 5.75 us
    assert values["settle_fast_us"] == approx(4.75)
    # vsens enters 0.495 V at 128.7 us
    assert values["settle_slow_us"] == approx(28.7)
    assert values["least_current_ua"] == approx(4.0)
    assert values["branch_current_ua"] == approx(6.0)
    assert values["vsens_op_v"] == approx(0.5)
    assert values["vsens_error_mv"] == approx(0.0)


def test_startup_least_current_in_fast_file(tmp_path, capsys):
    fast = fast_file(tmp_path / "fast.dat", ibias_final=3e-6)
    values = run_main(startup, capsys, *startup_args(tmp_path, fast=fast))
    assert values["least_current_ua"] == approx(3.0)


@pytest.mark.parametrize("fast_branch, slow_branch", [(1.5e-6, 2.5e-6), (2.5e-6, 1.5e-6)])
def test_startup_counts_branch_current(tmp_path, capsys, fast_branch, slow_branch):
    fast = fast_file(tmp_path / "fast.dat", ibranch_final=fast_branch)
    slow = slow_file(tmp_path / "slow.dat", ibranch_final=slow_branch)
    values = run_main(startup, capsys, *startup_args(tmp_path, fast=fast, slow=slow))
    assert values["least_current_ua"] == approx(1.5)
    assert values["branch_current_ua"] == approx(1.5)


@pytest.mark.parametrize("fast_final, slow_final, error", [(0.503, 0.4995, 3.0), (0.4995, 0.503, 3.0),
                                                            (0.46, 0.5, 40.0), (0.5, 0.54, 40.0)])
def test_startup_vsens_against_operating_point(tmp_path, capsys, fast_final, slow_final, error):
    fast = fast_file(tmp_path / "fast.dat", vsens_final=fast_final)
    slow = slow_file(tmp_path / "slow.dat", vsens_final=slow_final)
    values = run_main(startup, capsys, *startup_args(tmp_path, fast=fast, slow=slow))
    assert values["vsens_error_mv"] == approx(error)


def test_startup_dead_branch_prints_its_current(tmp_path, capsys):
    # A branch that never started must fail the current row, not stop the measurement
    fast = fast_file(tmp_path / "fast.dat", ibranch_final=0.0)
    slow = slow_file(tmp_path / "slow.dat", ibranch_final=-2e-12)
    values = run_main(startup, capsys, *startup_args(tmp_path, fast=fast, slow=slow))
    assert values["least_current_ua"] == approx(-2e-6)
    assert values["branch_current_ua"] == approx(-2e-6)


def test_startup_counts_late_excursion(tmp_path, capsys):
    # The dip to 0.48 V leaves the band at 7.925 us and is back at 8.075 us
    fast = fast_file(tmp_path / "fast.dat", vsens_glitch=True)
    values = run_main(startup, capsys, *startup_args(tmp_path, fast=fast, slow_end=140e-6))
    assert values["settle_fast_us"] == approx(7.075)
    assert values["settle_slow_us"] == 0.0


def test_startup_rejects_short_record(tmp_path, capsys):
    fails(startup, capsys, *startup_args(tmp_path, fast_end=8.5e-6), match="record ends")


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (" v(vdda)  vsens\n", "data rows"),
    (" v(vdda)  vsens\n 1.2  0.5\n 1.2  0.6\n", "exactly 1"),
    (" v(vdda)  vsens\n 1.2  nan\n", "not a finite number"),
    (" v(vdda)  v(vs)\n 1.2  0.5\n", "no column 'vsens'"),
])
def test_startup_rejects_bad_operating_point(tmp_path, capsys, text, message):
    path = tmp_path / "op.dat"
    if text is not None:
        path.write_text(text)
    fails(startup, capsys, *startup_args(tmp_path, op=path), match=message)


@pytest.mark.parametrize("missing", ["icore", "ibranch"])
def test_startup_needs_every_current(tmp_path, capsys, missing):
    names = [name for name in ("time", "vsens", "ibias", "icore", "ibranch") if name != missing]
    columns = {"time": [0, 50e-6, 150e-6], "vsens": [0, 0.5, 0.5], "ibias": [0, 4e-6, 4e-6],
               "icore": [0, 8e-6, 8e-6], "ibranch": [0, 6e-6, 6e-6]}
    path = write_table(tmp_path / "slow.dat", names, *(columns[name] for name in names))
    fails(startup, capsys, *startup_args(tmp_path, slow=path), match=f"no column '{missing}'")


# ----------------------------------------------------------------------------
# Saturation margins
# ----------------------------------------------------------------------------
# The simulated netlist stands for an extraction: renamed instances, split
# fingers with drain and source swapped, and a dummy. Margins are |vds| less
# vdss, so MP's worse finger gives 0.25 V and MN 0.1 V.

SCHEMATIC = """* cell
.subckt cell VDD VSS OUT
XMP   OUT  PG   VDD  VDD  sg13_lv_pmos w=8u l=4u ng=2   $ mirror
XMN   OUT  OUT  VSS  VSS  sg13_lv_nmos
+ w=2u l=1u
XMS   PG   OUT  VSS  VSS  sg13_lv_nmos w=1u l=1u
XR    PG   VSS  VSS  rppd w=0.5u l=10u b=0
.ends cell
"""

EXTRACTED = """* extracted cell
.subckt cell VDD VSS OUT
X0 OUT PG VDD VDD sg13_lv_pmos w=4u l=4u
X1 VDD PG OUT VDD sg13_lv_pmos w=4u l=4u
X2 OUT OUT VSS VSS sg13_lv_nmos w=2u l=1u
X3 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
X4 PG OUT VSS VSS sg13_lv_nmos w=1u l=1u
X5 PG VSS VSS rppd w=0.5u l=10u b=0
.ends cell
"""


def show_block(name, vds, vdss, ids, device="nsg13_lv_nmos"):
    return (f"n.xdut.{name}.{device}:\n    model              = xdut.{name}:sg13g2_lv_nmos_psp\n"
            f"        vds {vds:>21}\n       vdss {vdss:>21}\n        ids {ids:>21}\n")


def margin_files(tmp_path, netlist, blocks, schematic=SCHEMATIC):
    (tmp_path / "cell.sp").write_text(schematic)
    (tmp_path / "run.spice").write_text(netlist)
    (tmp_path / "show.txt").write_text("".join(show_block(*block) for block in blocks)
                                       + "n.xdut.x5.nr1:\n    model = xdut.x5:res_rppd\n        vds ?????????\n")
    return ["--netlist", tmp_path / "run.spice", "--schematic", tmp_path / "cell.sp", "--cell", "cell",
            "--instance", "xdut", "--skip", "XMS"]


EXTRACTED_BLOCKS = [("x0", 0.45, 0.15, 2e-6), ("x1", -0.40, 0.15, 2e-6), ("x2", 0.30, 0.20, 3e-6),
                    ("x3", 0.0, 0.05, 0.0), ("x4", 0.02, 0.10, 1e-7)]


@pytest.mark.parametrize("order", [1, -1])
def test_margin_extracted_netlist(tmp_path, capsys, order):
    arguments = margin_files(tmp_path, EXTRACTED, EXTRACTED_BLOCKS[::order])
    values = run_main(margin, capsys, tmp_path / "show.txt", *arguments)

    assert values["margin_min_v"] == approx(0.1)
    assert values["margin_mp_v"] == approx(0.25)
    assert values["vds_mp_v"] == approx(0.40)
    assert values["vdsat_mp_v"] == approx(0.15)
    assert values["id_mp_ua"] == approx(4.0)
    assert values["margin_mn_v"] == approx(0.1)
    assert values["id_mn_ua"] == approx(3.0)
    assert "margin_ms_v" not in values


@pytest.mark.parametrize("margins, least", [((0.3, 0.12), 0.12), ((0.12, 0.3), 0.12), ((-0.05, 0.2), -0.05)])
def test_margin_schematic_picks_least(tmp_path, capsys, margins, least):
    netlist = SCHEMATIC
    blocks = [("xmp", 0.2 + margins[0], 0.2, 5e-6), ("xmn", -(0.1 + margins[1]), 0.1, 5e-6), ("xms", 0.0, 0.1, 0.0)]
    arguments = margin_files(tmp_path, netlist, blocks)
    values = run_main(margin, capsys, tmp_path / "show.txt", *arguments)
    assert values["margin_min_v"] == approx(least)
    assert values["margin_mp_v"] == approx(margins[0])
    assert values["margin_mn_v"] == approx(margins[1])


@pytest.mark.parametrize("change, message", [
    (lambda netlist, blocks: (netlist.replace("X4 PG OUT VSS", "X4 PG VDD VSS"), blocks), "matches no device"),
    (lambda netlist, blocks: (netlist.replace("X2 OUT OUT VSS VSS sg13_lv_nmos w=2u l=1u\n", ""),
                              [block for block in blocks if block[0] != "x2"]), "xmn of the schematic has no"),
    (lambda netlist, blocks: (netlist, [block for block in blocks if block[0] != "x1"]), "0 operating points"),
    (lambda netlist, blocks: (netlist, blocks + [("x1", 0.4, 0.15, 2e-6, "nsg13_rf")]), "2 operating points"),
    (lambda netlist, blocks: (netlist, blocks + [("x1", 0.4, 0.15, 2e-6)]), "appears twice"),
    (lambda netlist, blocks: (netlist, [(name, "?????????", *rest) if name == "x2" else (name, vds, *rest)
                                        for name, vds, *rest in blocks]), "no number for vds"),
    (lambda netlist, blocks: (netlist.replace(".subckt cell", ".subckt other"), blocks), "no subcircuit cell"),
    (lambda netlist, blocks: (netlist.replace("X0 OUT PG VDD VDD", "X0 OUT PG VDD"), blocks), "3 terminals"),
])
def test_margin_rejects_bad_input(tmp_path, capsys, change, message):
    netlist, blocks = change(EXTRACTED, list(EXTRACTED_BLOCKS))
    arguments = margin_files(tmp_path, netlist, blocks)
    fails(margin, capsys, tmp_path / "show.txt", *arguments, match=message)


def test_margin_rejects_ambiguous_schematic(tmp_path, capsys):
    schematic = SCHEMATIC.replace("XMS   PG   OUT  VSS", "XMS   OUT  OUT  VSS")
    arguments = margin_files(tmp_path, EXTRACTED, EXTRACTED_BLOCKS, schematic=schematic)
    fails(margin, capsys, tmp_path / "show.txt", *arguments, match="cannot be told apart")


def test_margin_rejects_unknown_skip_and_missing_files(tmp_path, capsys):
    arguments = margin_files(tmp_path, EXTRACTED, EXTRACTED_BLOCKS)
    fails(margin, capsys, tmp_path / "show.txt", *arguments[:-1], "XMQ", match="XMQ".lower())
    fails(margin, capsys, tmp_path / "absent.txt", *arguments, match="cannot read")
    (tmp_path / "show.txt").write_text("no device here\n")
    fails(margin, capsys, tmp_path / "show.txt", *arguments, match="no device blocks")
    arguments[1] = tmp_path / "absent.spice"
    fails(margin, capsys, tmp_path / "absent.txt", *arguments, match="cannot read")


# ----------------------------------------------------------------------------
# Modulator runs
# ----------------------------------------------------------------------------
# CLK rises at every whole microsecond and falls half a period later. rsti
# falls 5 ns after the rising edge at RELEASE, which is edge 0. The bit of
# cycle k switches onto bs 5 ns after the CLK falling edge of that cycle and
# holds through the next rising edge. During CLK high, bs carries the complement
# of the next bit, so a falling-edge read gives the complement of the stream.
# x1 follows x1 += a1 (u - y) in every P2. The cycles before and after the
# window carry bs = 1 and large outputs and currents, which must not count.

VDD = 1.2
PERIOD = 1e-6
RELEASE = 3
STEP = 0.6
A1 = 0.2
PATTERN = [0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 0]


def ramp(points, at, value, width=2e-9):
    points.append((at - width / 2, points[-1][1]))
    points.append((at + width / 2, value))


def modulator_run(path, bits, u=0.1, release_delay=5e-9, drift=0.0, idd_scale=1.0):
    cycles = len(bits)
    last = RELEASE + cycles + 3
    edge = [k * PERIOD for k in range(last + 1)]
    read = {RELEASE + k + 1: bit for k, bit in enumerate(bits)}

    clk, bs, rsti = [(0, 0)], [(0, VDD)], [(0, VDD)]
    for k in range(1, last):
        ramp(clk, edge[k], VDD)
        ramp(clk, edge[k] + PERIOD / 2, 0)
        ramp(bs, edge[k] + 101e-9, VDD * (1 - read.get(k + 1, 1)))
        ramp(bs, edge[k] + PERIOD / 2 + 5e-9, VDD * read.get(k + 1, 1))
    ramp(rsti, edge[RELEASE] + release_delay, 0)

    # x1 in DAC steps, updated in each P2 and pushed far off after the window
    x1, levels = 0.0, [(0, 0.0)]
    for k, bit in enumerate(bits):
        x1 += A1 * (u - (2 * bit - 1)) + drift * (k + 1)
        ramp(levels, edge[RELEASE + k] + PERIOD / 2 + 150e-9, x1, width=200e-9)
    ramp(levels, edge[RELEASE + cycles] + 600e-9, 1.5, width=200e-9)
    spike = [(0, 0.0), (1.4e-6, 0.0), (1.5e-6, 0.4), (1.6e-6, 0.0)]

    # Integrator 2 peaks once inside the window and once after it
    middle = edge[RELEASE + cycles // 2]
    second = [(0, 0.0), (middle + 0.2e-6, 0.0), (middle + 0.3e-6, 0.17), (middle + 0.4e-6, 0.0),
              (edge[last - 1], 0.0), (edge[last - 1] + 0.1e-6, 0.35)]

    # 1 mA in reset and after the window, 50 uA plus one 5 pC pulse inside
    pulse = edge[RELEASE + 5] + 0.3e-6
    idd = [(0, 1e-3), (2.5e-6, 1e-3), (2.6e-6, 50e-6), (pulse - 50e-9, 50e-6), (pulse, 150e-6),
           (pulse + 50e-9, 50e-6), (edge[RELEASE + cycles] + 0.3e-6, 50e-6), (edge[RELEASE + cycles] + 0.4e-6, 1e-3)]
    idd = [(time, idd_scale * value) for time, value in idd]

    corners = [point[0] for points in (clk, bs, rsti, levels, spike, second, idd) for point in points]
    stop = edge[last]
    time = time_grid(25e-9, stop, corners, np.linspace(pulse - 60e-9, pulse + 60e-9, 121))
    x1_wave = pwl(time, levels) + pwl(time, spike) * 2 / STEP
    x2_wave = pwl(time, second)
    columns = {
        "clk": pwl(time, clk), "bs": pwl(time, bs), "rsti": pwl(time, rsti),
        "o1p": 0.55 + x1_wave * STEP / 2, "o1n": 0.55 - x1_wave * STEP / 2,
        "o2p": 0.55 + x2_wave, "o2n": 0.55 - x2_wave, "idd": pwl(time, idd),
    }
    return write_table(path, ["time", *columns], time, *columns.values())


def first_order_bits(cycles, u):
    x1, bits = 0.0, []
    for k in range(cycles):
        bit = 0 if k == 0 else int(x1 > 0)
        bits.append(bit)
        x1 += A1 * (u - (2 * bit - 1))
    return bits


def x1_levels(bits, u=0.1):
    x1, levels = 0.0, [0.0]
    for bit in bits:
        x1 += A1 * (u - (2 * bit - 1))
        levels.append(x1)
    return np.array(levels)


# Cs = 1 pF, Cdac = 0.6 pF and Ci = 3 pF give a1 = 0.2, and u = 0.1 needs
# vsens_dc = 0.45 V + 0.1 x 0.6 V x 0.6 = 0.486 V
DENSITY_ARGS = ["--vdd", VDD, "--vrefp", 0.85, "--vrefn", 0.25, "--vrefx", 0.45, "--vsens-dc", 0.486,
                "--cs", 1e-12, "--cdac", 0.6e-12, "--ci", 3e-12]


def test_density_known_stream(tmp_path, capsys):
    path = modulator_run(tmp_path / "run.dat", PATTERN)
    values = run_main(density, capsys, path, *DENSITY_ARGS, "--cycles", 16)
    swing1 = np.max(np.abs(x1_levels(PATTERN))) * STEP / 2

    assert values["density"] == approx(9 / 16)
    assert values["density_predicted"] == approx(0.55)
    assert values["density_error"] == approx(9 / 16 - 0.55)
    assert values["density_corrected"] == approx(0.55)
    assert values["corrected_error"] == approx(0.0)
    assert values["swing1_v"] == approx(swing1)
    assert values["swing2_v"] == approx(0.17)
    assert values["out_min_v"] == approx(min(0.55 - swing1, 0.38))
    assert values["out_max_v"] == approx(max(0.55 + swing1, 0.72))
    assert values["power_uw"] == approx(VDD * (50 + 5e-12 / 16e-6 * 1e6))


def test_density_default_cycles(tmp_path, capsys):
    bits = first_order_bits(256, 0.1)
    path = modulator_run(tmp_path / "run.dat", bits)
    values = run_main(density, capsys, path, *DENSITY_ARGS)
    assert values["density"] == approx(sum(bits) / 256)
    assert values["density_corrected"] == approx(0.55)
    assert values["power_uw"] == approx(VDD * (50 + 5e-12 / 256e-6 * 1e6))


def test_density_reset_released_before_edge(tmp_path, capsys):
    # rsti may fall up to 20 ns ahead of the CLK edge it belongs to
    path = modulator_run(tmp_path / "run.dat", PATTERN, release_delay=-15e-9)
    values = run_main(density, capsys, path, *DENSITY_ARGS, "--cycles", 16)
    assert values["density"] == approx(9 / 16)
    assert values["density_corrected"] == approx(0.55)


@pytest.mark.parametrize("change, arguments, message", [
    ({"release_delay": 100e-9}, ["--cycles", 16], "within 20 ns"),
    ({}, ["--cycles", 20], "18 CLK cycles follow the reset release, 20 needed"),
    ({"idd_scale": -1.0}, ["--cycles", 16], "must be positive"),
])
def test_density_rejects_bad_run(tmp_path, capsys, change, arguments, message):
    path = modulator_run(tmp_path / "run.dat", PATTERN, **change)
    fails(density, capsys, path, *DENSITY_ARGS, *arguments, match=message)


def test_density_prints_nothing_when_a_figure_is_not_finite(tmp_path, capsys):
    path = modulator_run(tmp_path / "run.dat", PATTERN)
    arguments = [str(arg) for arg in DENSITY_ARGS]
    arguments[arguments.index("--vsens-dc") + 1] = "nan"
    fails(density, capsys, path, *arguments, "--cycles", 16, match="density_predicted is not a finite number")


def test_density_needs_reset_release(tmp_path, capsys):
    path = modulator_run(tmp_path / "run.dat", PATTERN)
    table = read_table(path)
    columns = {name: table.column(name) for name in table.names}
    columns["rsti"] = np.full(len(table), VDD)
    write_table(path, list(columns), *columns.values())
    fails(density, capsys, path, *DENSITY_ARGS, "--cycles", 16, match="never falls")


def test_density_rejects_nan(tmp_path, capsys):
    path = modulator_run(tmp_path / "run.dat", PATTERN)
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[2] = "nan"
    lines[40] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    fails(density, capsys, path, *DENSITY_ARGS, "--cycles", 16, match="line 41")


# ----------------------------------------------------------------------------
# Integrator 1 drift
# ----------------------------------------------------------------------------
# Alternating bits return x1 to its start every two cycles. The extra drift
# of 1 mstep x (k + 1) in cycle k sums to 136 msteps over 16 cycles, and
# would sum to 152 msteps if the window started one edge late.

OFFSET_ARGS = ["--vrefp", 0.85, "--vrefn", 0.25, "--a1", A1, "--vdd", VDD]
BALANCED = [0, 1] * 8


def test_offset_drift(tmp_path, capsys):
    path = modulator_run(tmp_path / "run.dat", BALANCED, u=0.0, drift=1e-3)
    values = run_main(offset, capsys, path, *OFFSET_ARGS)
    assert values["x1_drift"] == approx(0.136)
    assert values["density_shift"] == approx(0.136 / (2 * A1 * 16))


def test_offset_drift_sign(tmp_path, capsys):
    path = modulator_run(tmp_path / "run.dat", BALANCED, u=0.0, drift=-2e-3)
    values = run_main(offset, capsys, path, *OFFSET_ARGS, "--cycles", 8)
    assert values["x1_drift"] == approx(-0.072)
    assert values["density_shift"] == approx(0.072 / (2 * A1 * 8))


def test_offset_cli(tmp_path):
    path = modulator_run(tmp_path / "integrator1.dat", BALANCED, u=0.0)
    result = run_cli("offset", "integrator1.dat", *OFFSET_ARGS, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["x1_drift"] == approx(0.0)

    result = run_cli("offset", "integrator1.dat", *OFFSET_ARGS, "--cycles", 40, signoff_dir=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# ----------------------------------------------------------------------------
# Reset levels
# ----------------------------------------------------------------------------
# Two resets end at 2 us and 7 us. Each level is a target plus a step that
# changes at 1.5 us and 6.5 us, so the value 10 ns ahead of each RSTI fall is
# exact. Integrator 2's output rises 50 mV after the first release, which
# must not count.

VCMO, VCMI = 0.55, 0.30


def reset_run(path, first, second, columns=levels.COLUMNS):
    time = time_grid(10e-9, 9e-6, [1.51e-6, 1.999e-6, 2.001e-6, 2.002e-6, 2.008e-6, 6.51e-6, 6.999e-6, 7.001e-6])
    rsti = pwl(time, [(0, VDD), (1.999e-6, VDD), (2.001e-6, 0), (4.999e-6, 0), (5.001e-6, VDD),
                      (6.999e-6, VDD), (7.001e-6, 0)])

    def level(target, name):
        one, two = first.get(name, 0.0), second.get(name, 0.0)
        return target + pwl(time, [(0, 0), (1.5e-6, 0), (1.51e-6, one), (6.5e-6, one), (6.51e-6, two)])

    o1 = level(VCMO, "o1cm")
    o2 = level(VCMO, "o2cm") + pwl(time, [(0, 0), (2.002e-6, 0), (2.008e-6, 0.05), (4.8e-6, 0.05), (4.9e-6, 0)])
    signal = {"rsti": rsti, "o1p": o1 + 0.1, "o1n": o1 - 0.1, "o2p": o2 - 0.03, "o2n": o2 + 0.03,
              "g1cm": level(VCMI, "g1cm"), "g2cm": level(VCMI, "g2cm")}
    return write_table(path, ["time", *columns], time, *(signal[name] for name in columns))


def reset_figures(path):
    return levels.reset_levels(read_table(path), VDD, VCMO, VCMI)


def test_levels_known_deviations(tmp_path):
    path = reset_run(tmp_path / "run.dat", {"o1cm": 0.012, "g2cm": -0.004}, {"o2cm": -0.007, "g1cm": 0.018})
    values = reset_figures(path)
    assert values["reset_o1cm_dv"] == approx(0.012)
    assert values["reset_o2cm_dv"] == approx(-0.007)
    assert values["reset_g1cm_dv"] == approx(0.018)
    assert values["reset_g2cm_dv"] == approx(-0.004)
    assert values["reset_cm_error_v"] == approx(0.018)
    assert values["resets"] == 2


@pytest.mark.parametrize("first, second, worst", [
    ({"o1cm": -0.03}, {"o1cm": 0.02}, -0.03),
    ({"o1cm": 0.02}, {"o1cm": -0.03}, -0.03),
    ({"g2cm": 0.011}, {"g2cm": 0.025}, 0.025),
    ({"g2cm": 0.025}, {"g2cm": 0.011}, 0.025),
])
def test_levels_worst_reset_in_either_order(tmp_path, first, second, worst):
    values = reset_figures(reset_run(tmp_path / "run.dat", first, second))
    name = "reset_o1cm_dv" if "o1cm" in first else "reset_g2cm_dv"
    assert values[name] == approx(worst)
    assert values["reset_cm_error_v"] == approx(abs(worst))


def test_levels_needs_reset_end(tmp_path):
    path = reset_run(tmp_path / "run.dat", {}, {})
    table = read_table(path)
    columns = {name: table.column(name) for name in table.names}
    columns["rsti"] = np.full(len(table), VDD)
    write_table(path, list(columns), *columns.values())
    with pytest.raises(MeasureError, match="never falls"):
        reset_figures(path)


def test_levels_needs_data_ahead_of_reset_end(tmp_path):
    path = reset_run(tmp_path / "run.dat", {}, {})
    table = read_table(path)
    keep = table.scale >= 1.995e-6
    write_table(path, table.names, *(table.column(name)[keep] for name in table.names))
    with pytest.raises(MeasureError, match="no data 10 ns ahead"):
        reset_figures(path)


def test_levels_needs_every_column(tmp_path):
    path = reset_run(tmp_path / "run.dat", {}, {}, columns=[name for name in levels.COLUMNS if name != "g2cm"])
    with pytest.raises(MeasureError, match="no column 'g2cm'"):
        reset_figures(path)
