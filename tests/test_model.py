# ============================================================================
# test_model.py   Known-answer tests of the model and its trim
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import decimated
from measure.data import MeasureError
from model import parameters, simulate

CASES = ROOT / "tests" / "cases"
TEMPERATURES = np.arange(-40.0, 126.0, 5.0)

# Nominal loop of the modulator: a1 = 0.2, a2 = 0.5, a2 b2 = 0.2, Cs1 / Cdac1 = 1.5
NOMINAL = {
    "CS1": 0.9e-12, "CDAC1": 0.6e-12, "CI1": 3.0e-12,
    "CS2": 0.5e-12, "CDAC2": 0.2e-12, "CI2": 1.0e-12,
    "GAIN1": 1e12, "GAIN2": 1e12, "CP1": 0.0, "CP2": 0.0, "COUT": 10e-12,
    "VREFP": 0.85, "VREFN": 0.25, "VREFX": 0.50, "OFFSET": 0.0, "FCLK": 1e6,
}


def approx(value):
    return pytest.approx(value, rel=1e-6, abs=1e-9)


def vsens_for(u):
    return 0.5 + u * 0.6 / 1.5


# ----------------------------------------------------------------------------
# Trim of decimated words
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [-2.1e-3, 1.7e-3])
def test_linear_word_has_no_error(slope):
    values = decimated.measure(TEMPERATURES, 0.5 + slope * (TEMPERATURES - 27))
    assert values["error_c"] == approx(0.0)
    assert values["slope_per_k"] == approx(slope)
    assert values["density_0"] == approx(0.5 - 27 * slope)


# A bow c T (T - 100) is zero at both trim points and trims to an error of
# c T (T - 100) / b, largest at -40 C where T (T - 100) = 5600
@pytest.mark.parametrize("b, c", [(-2e-3, 1e-7), (-2e-3, -1e-7), (1.8e-3, 2e-7)])
def test_bow_gives_its_error_with_its_sign(b, c):
    density = 0.5 + b * TEMPERATURES + c * TEMPERATURES * (TEMPERATURES - 100)
    values = decimated.measure(TEMPERATURES, density)
    assert values["error_c"] == approx(5600 * abs(c / b))
    assert values["error_signed_c"] == approx(5600 * c / b)
    assert values["error_at_c"] == -40
    assert values["slope_per_k"] == approx(b)


@pytest.mark.parametrize("root, worst", [(-40.0, 125.0), (125.0, -40.0)])
def test_worst_end_is_picked_either_way(root, worst):
    # A cubic that vanishes at 0 C, 100 C and one end leaves the other end worst
    bow = 1e-9 * TEMPERATURES * (TEMPERATURES - 100) * (TEMPERATURES - root)
    density = 0.5 - 2e-3 * TEMPERATURES + bow
    expected = np.abs(bow / -2e-3)
    assert np.sort(expected)[-2] < 0.9 * expected.max()
    for order in (slice(None), slice(None, None, -1)):
        values = decimated.measure(TEMPERATURES[order], density[order])
        assert values["error_at_c"] == worst
        assert values["error_c"] == approx(expected.max())


BAD_WORDS = {
    "not finite":   (TEMPERATURES, np.where(TEMPERATURES == 50, np.nan, 0.5 - 2e-3 * TEMPERATURES), "finite"),
    "short":        (TEMPERATURES[1:], 0.5 - 2e-3 * TEMPERATURES, "temperatures for"),
    "no -40 C":     (TEMPERATURES[1:], 0.5 - 2e-3 * TEMPERATURES[1:], "must cover"),
    "no 125 C":     (TEMPERATURES[:-1], 0.5 - 2e-3 * TEMPERATURES[:-1], "must cover"),
    "above 1":      (TEMPERATURES, 1.2 - 2e-3 * TEMPERATURES, "outside 0 to 1"),
    "stuck":        (TEMPERATURES, np.full(TEMPERATURES.size, 0.5), "below"),
    "repeated":     (np.append(TEMPERATURES, 50.0), 0.5 - 2e-3 * np.append(TEMPERATURES, 50.0), "repeat"),
}


@pytest.mark.parametrize("case", BAD_WORDS)
def test_bad_words_fail(case):
    temperature, density, message = BAD_WORDS[case]
    with pytest.raises(MeasureError, match=message):
        decimated.measure(temperature, density)


def test_words_file_and_missing_file(tmp_path, capsys):
    path = tmp_path / "words.dat"
    rows = [" temperature  density"] + [f"{t:.3f}  {0.5 - 2e-3 * t:.10e}" for t in TEMPERATURES]
    path.write_text("\n".join(rows) + "\n")
    decimated.main([str(path)])
    found = re.search(r"^error_c = (\S+)$", capsys.readouterr().out, re.M)
    assert found and abs(float(found[1])) < 1e-9

    with pytest.raises(MeasureError, match="cannot read"):
        decimated.main([str(tmp_path / "absent.dat")])
    path.write_text(" temperature  density\n 0.0  0.5\n 5.0  ******\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        decimated.main([str(path)])


# ----------------------------------------------------------------------------
# Parsing of the block runs
# ----------------------------------------------------------------------------

def test_sensor_table():
    sweep = parameters.sensor_table(CASES / "model_sensor_dc.dat", 15e-12)
    assert sweep.temperature.tolist() == TEMPERATURES.tolist()
    assert sweep.vsens == pytest.approx(0.55 - 1.8e-3 * TEMPERATURES, abs=1e-12)
    assert sweep.rout == pytest.approx(10000 + 20 * TEMPERATURES, rel=1e-6)
    assert sweep.at(27.0) == pytest.approx((0.55 - 1.8e-3 * 27, 10540.0), rel=1e-6)
    assert sweep.cout == 15e-12


def test_sensor_table_downward_sweep(tmp_path):
    lines = (CASES / "model_sensor_dc.dat").read_text().splitlines()
    path = tmp_path / "sensor.dat"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    sweep = parameters.sensor_table(path)
    assert sweep.temperature.tolist() == TEMPERATURES.tolist()
    assert sweep.vsens == pytest.approx(0.55 - 1.8e-3 * TEMPERATURES, abs=1e-12)


def test_sensor_deck_sweeps_downwards():
    assert "dc temp 125 -40 -5\n" in parameters.sensor_deck("header.spice", "cells.spice")


@pytest.mark.parametrize("name, message", [
    ("model_sensor_dc_gap.dat", "5 C steps"),
    ("model_sensor_dc_garbled.dat", "not a finite number"),
    ("absent.dat", "cannot read"),
])
def test_sensor_table_rejects_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        parameters.sensor_table(CASES / name)


def test_sensor_table_rejects_negative_resistance(tmp_path):
    # Load and open columns swapped: the output would rise under load
    lines = (CASES / "model_sensor_dc.dat").read_text().splitlines()
    swapped = [lines[0]] + [" ".join([row.split()[0], row.split()[2], row.split()[1]]) for row in lines[1:]]
    path = tmp_path / "sensor.dat"
    path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasureError, match="does not fall"):
        parameters.sensor_table(path)


def test_sensor_table_outside_sweep():
    sweep = parameters.sensor_table(CASES / "model_sensor_dc.dat")
    with pytest.raises(MeasureError, match="outside"):
        sweep.at(130.0)


def test_output_capacitance():
    assert parameters.output_capacitance((CASES / "model_sensor.log").read_text()) == 1.54948e-11
    with pytest.raises(MeasureError, match="cout"):
        parameters.output_capacitance("rout_ac = 9322.37\n")


def test_ota_values():
    values = parameters.ota_values((CASES / "model_ota.log").read_text(), 1.2)
    assert values["gain1"] == 12024.9
    assert values["gain2"] == 6666.17
    assert values["cin2"] == 2.12265e-13
    assert values["cmo2"] == 0.548


@pytest.mark.parametrize("old, new, message", [
    ("gain2 = 6666.17\n", "", "0 lines give gain2"),
    ("gain2 = 6666.17", "gain2 = 6666.1.7", "not a number"),
    ("gain2 = 6666.17", "gain2 = nan", "not a finite number"),
    ("gain1 = 12024.9\n", "gain1 = 12024.9\ngain1 = 11000\n", "2 lines give gain1"),
    ("cmo1 = 0.552163", "cmo1 = 0.05", "did not settle"),
    ("gain2 = 6666.17", "gain2 = 0.5", "not above 1"),
])
def test_ota_values_reject_bad_log(old, new, message):
    text = (CASES / "model_ota.log").read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        parameters.ota_values(text.replace(old, new), 1.2)


def test_sides_at_file_level_only():
    size = parameters.sides((CASES / "model_modulator.sp").read_text())
    assert size == pytest.approx({"ws1": 24.44e-6, "wd1": 19.95e-6, "wi1": 44.7e-6,
                                  "ws2": 18.25e-6, "wd2": 11.5e-6, "wi2": 25.8e-6})


def test_sides_of_the_modulator():
    size = parameters.sides((ROOT / "ip" / "ts_modulator.sp").read_text())
    assert set(size) == set(parameters.SIDES)
    assert all(5e-6 < side < 100e-6 for side in size.values())


@pytest.mark.parametrize("old, new, message", [
    ("+ wi2=25.8u", "", "gives wi2"),
    ("wd1 = 19.95u", "wd1 = 19.95", "not a side in um"),
    ("wd1 = 19.95u", "wd1 = abcu", "not a side in um"),
    ("wi1 = 44.7u", "wi1 = 44.7u  ws1 = 3u", "set twice"),
])
def test_sides_reject_bad_netlist(old, new, message):
    text = (CASES / "model_modulator.sp").read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        parameters.sides(text.replace(old, new))


def test_capacitor_values():
    size = parameters.sides((CASES / "model_modulator.sp").read_text())
    values = parameters.cap_values((CASES / "model_cmim.log").read_text(), size)
    assert values["CS1"] == 8.99881e-13
    assert values["CI2"] == 1.00259e-12
    assert values["CDAC1"] / values["CI1"] == pytest.approx(0.2, rel=2e-3)

    # A side read in the wrong unit would leave the value far from its area
    with pytest.raises(MeasureError, match="far from"):
        parameters.cap_values((CASES / "model_cmim.log").read_text(), dict(size, wi1=size["wi1"] * 10))
    with pytest.raises(MeasureError, match="c_wd1"):
        parameters.cap_values("c_ws1 = 8.99881E-13\n", size)


# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------
# At u = 0.3 from zero states with y = -1 forced in cycle 0, by hand:
#   x1 += 0.2 (u - y),  x2 += 0.5 x1 - 0.2 y,  y = sign(x2) from cycle 1

HAND_BITS = [0, 1, 1, 0, 1, 1]
HAND_X1   = [0.26, 0.12, -0.02, 0.24, 0.10, -0.04]
HAND_X2   = [0.20, 0.13, -0.01, 0.18, 0.10, -0.05]


def test_first_cycles_by_hand(tmp_path):
    bits, x1, x2 = simulate.trace(NOMINAL, vsens_for(0.3), 0.0, 6, tmp_path)
    assert bits.tolist() == HAND_BITS
    assert x1 == pytest.approx(HAND_X1, abs=1e-9)
    assert x2 == pytest.approx(HAND_X2, abs=1e-9)


def test_finite_gain_leak_and_gain_error(tmp_path):
    values = dict(NOMINAL, GAIN1=100.0, GAIN2=50.0, CP1=0.3e-12, CP2=0.1e-12)
    bits, x1, x2 = simulate.trace(values, vsens_for(0.3), 0.0, 3, tmp_path)

    # Summing-node charge over Ci at the end of P1 (hold) and P2 (transfer)
    p1, g1 = (1 + 1.1 / 100) / (1 + 1.6 / 100), 1 / (1 + 1.6 / 100)
    p2, g2 = (1 + 1.1 / 50) / (1 + 1.8 / 50), 1 / (1 + 1.8 / 50)
    e1, e2 = [0.0], [0.0]
    for y in (-1, 1, 1):
        e1.append(p1 * e1[-1] + g1 * 0.2 * (0.3 - y))
        e2.append(p2 * e2[-1] + g2 * (0.5 * e1[-2] - 0.2 * y))
    assert bits.tolist() == [0, 1, 1]
    assert x1 == pytest.approx(e1[1:], abs=1e-9)
    assert x2 == pytest.approx(e2[1:], abs=1e-9)


def test_sampler_load(tmp_path):
    vsens, rout = 0.74, 10e3

    # With a large output capacitance the kick is the mean load
    _, x1, _ = simulate.trace(dict(NOMINAL, COUT=1e-3), vsens, rout, 1, tmp_path / "mean")
    load = rout * 0.9e-12 * 1e6 / 2
    vin = (vsens + load * 0.5) / (1 + load)
    assert x1[0] == pytest.approx(0.2 * (1.5 * (vin - 0.5) / 0.6 + 1), abs=1e-9)

    # With 10 pF it settles for 500 ns through rout (C + Cs), then 500 ns through rout C
    _, x1, _ = simulate.trace(NOMINAL, vsens, rout, 1, tmp_path / "settled")
    share = 0.9 / 10.9
    settle1, settle2 = math.exp(-500e-9 / (rout * 10.9e-12)), math.exp(-500e-9 / (rout * 10e-12))
    kick = settle1 * share * (vsens - 0.5) / 2 / (1 - settle1 * (1 - share) * settle2 - settle1 * share / 2)
    assert 0 < kick < 0.2 * (vsens - vin)
    assert x1[0] == pytest.approx(0.2 * (1.5 * (vsens - kick - 0.5) / 0.6 + 1), abs=1e-9)


def test_comparator_offset_moves_the_decision(tmp_path):
    # x2 = -0.01 in cycle 3 is 6 mV below zero: an offset of -10 mV flips it
    bits, _, _ = simulate.trace(dict(NOMINAL, OFFSET=-10e-3), vsens_for(0.3), 0.0, 4, tmp_path)
    assert bits.tolist() == [0, 1, 1, 1]


@pytest.mark.parametrize("u", [-0.6, 0.0, 0.6])
def test_window_density(tmp_path, u):
    bits = simulate.window_bits(NOMINAL, vsens_for(u), 0.0, 256, tmp_path)
    assert len(bits) == 256 and bits[0] == 0
    assert np.mean(bits) == pytest.approx((1 + u) / 2, abs=0.01)


def test_decimated_words(tmp_path):
    sweep = parameters.Sweep(np.array([-40.0, 125.0]), np.array([0.7, 0.3]), np.array([0.0, 0.0]))
    density = simulate.words(NOMINAL, sweep, [-40.0, 0.0, 125.0], tmp_path)
    vsens = np.interp([-40.0, 0.0, 125.0], [-40.0, 125.0], [0.7, 0.3])
    assert density == pytest.approx((1 + 1.5 * (vsens - 0.5) / 0.6) / 2, abs=2e-4)


def test_decimated_words_outside_table(tmp_path):
    sweep = parameters.Sweep(np.array([-40.0, 125.0]), np.array([0.7, 0.3]), np.array([0.0, 0.0]))
    with pytest.raises(MeasureError, match="vvp failed"):
        simulate.words(NOMINAL, sweep, [130.0], tmp_path)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown model parameters: GAIN3"):
        simulate.window_bits(dict(NOMINAL, GAIN3=1.0), 0.5, 0.0, 4, tmp_path)


# ----------------------------------------------------------------------------
# Parsing of the model runs
# ----------------------------------------------------------------------------

WINDOW = "cycle 0 0 2.6e-01 2.0e-01\ncycle 1 1 1.2e-01 1.3e-01\ndone\n"
WORDS = "word -40.000000 13421773 769\nword 125.000000 3355443 769\ndone\n"


def test_parse_window():
    bits, x1, x2 = simulate.parse_window(WINDOW, 2)
    assert bits.tolist() == [0, 1]
    assert x2.tolist() == [0.2, 0.13]


@pytest.mark.parametrize("text, message", [
    (WINDOW.replace("done\n", ""), "ended before"),
    (WINDOW.replace("cycle 1 1", "cycle 2 1"), "in order"),
    (WINDOW.replace("1.3e-01", "nan"), "not finite"),
    (WINDOW.replace("1.3e-01", "x"), "not a number"),
    (WINDOW.replace("cycle 1 1 1.2e-01", "cycle 1 1"), "garbled"),
    (WINDOW.replace("cycle 0 0", "cycle 0 1"), "forced bit"),
])
def test_parse_window_rejects(text, message):
    with pytest.raises(MeasureError, match=message):
        simulate.parse_window(text, 2)


def test_parse_words():
    assert simulate.parse_words(WORDS, [-40.0, 125.0]) == pytest.approx([0.8, 0.2], abs=1e-7)


@pytest.mark.parametrize("text, message", [
    (WORDS.replace("done\n", ""), "ended before"),
    (WORDS.replace("125.000000", "120.000000"), "where 125 C was due"),
    (WORDS.replace("3355443 769", "3355443 257"), "not the third word"),
    (WORDS.replace("3355443", "16777217"), "above full scale"),
    (WORDS.replace("3355443", "-5"), "garbled"),
    (WORDS.replace("word 125.000000 3355443 769\n", ""), "1 words for 2 points"),
])
def test_parse_words_rejects(text, message):
    with pytest.raises(MeasureError, match=message):
        simulate.parse_words(text, [-40.0, 125.0])
