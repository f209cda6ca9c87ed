# ============================================================================
# test_playback.py   Bit-true sinc3 words and the decimator's playback
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import interface
from measure.data import MeasureError
from measure.sinc3 import KERNEL, first_word, played, read_log, word, write_events
from model import simulate as model

ROOT       = Path(__file__).resolve().parents[1]
SOURCES    = [ROOT / "benches" / "sinc3_playback.sv", ROOT / "rtl" / "ts_sinc3.sv"]
FULL_SCALE = 2 ** 24


def write_log(path, bits, words, dvalid=None, restarts=()):
    lines = [f"{k} {k % 2} 0 0" for k in restarts]
    dvalid = dvalid if dvalid is not None else [0] * len(bits)
    lines += [f"{k + 1} {bit} {value} {flag}" for k, (bit, value, flag) in enumerate(zip(bits, words, dvalid))]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Kernel and words
# ----------------------------------------------------------------------------

def test_kernel_weights_full_scale():
    assert KERNEL.size == 766
    assert KERNEL.sum() == FULL_SCALE
    assert word(np.ones(768, dtype=int), 768) == FULL_SCALE


def test_first_two_words_carry_part_of_the_weight():
    ones = np.ones(512, dtype=int)
    assert word(ones, 256) / FULL_SCALE == pytest.approx(0.16862, abs=1e-5)
    assert word(ones, 512) / FULL_SCALE == pytest.approx(0.83528, abs=1e-5)


@pytest.mark.parametrize("position, weight", [(0, 256 * 257 // 2), (255, 1)])
def test_oldest_bit_weighs_most_in_the_first_word(position, weight):
    bits = np.zeros(256, dtype=int)
    bits[position] = 1
    assert word(bits, 256) == weight


def test_later_bits_are_left_out():
    bits = np.zeros(300, dtype=int)
    bits[256:] = 1
    assert word(bits, 256) == 0


@pytest.mark.parametrize("bits, samples", [(np.ones(100, dtype=int), 256), (np.full(256, 2), 256),
                                           (np.ones(256, dtype=int), 0)])
def test_word_rejects_bad_bits(bits, samples):
    with pytest.raises(MeasureError):
        word(bits, samples)


# ----------------------------------------------------------------------------
# Log of the decimator
# ----------------------------------------------------------------------------

def test_first_word_matches_bit_true(tmp_path):
    bits = (np.arange(300) % 3 == 0).astype(int)
    words = [0] * 255 + [word(bits, 256)] * 45
    values = first_word(write_log(tmp_path / "log.txt", bits, words), bits)
    assert values["sinc3_word_error"] == 0
    assert values["sinc3_bit_mismatches"] == 0
    assert values["sinc3_dvalid_early"] == 0


@pytest.mark.parametrize("offset", [5, -5])
def test_first_word_error_either_side(tmp_path, offset):
    bits = (np.arange(300) % 2).astype(int)
    words = [0] * 255 + [word(bits, 256) + offset] * 45
    values = first_word(write_log(tmp_path / "log.txt", bits, words), bits)
    assert values["sinc3_word_error"] == 5


def test_first_word_counts_mismatched_bits_and_early_dvalid(tmp_path):
    bits = np.zeros(300, dtype=int)
    logged = bits.copy()
    logged[[3, 100]] = 1
    dvalid = [0] * 300
    dvalid[255] = 1
    values = first_word(write_log(tmp_path / "log.txt", logged, [0] * 300, dvalid), bits)
    assert values["sinc3_bit_mismatches"] == 2
    assert values["sinc3_dvalid_early"] == 1


def test_log_keeps_the_last_run_from_reset(tmp_path):
    bits = np.ones(260, dtype=int)
    path = write_log(tmp_path / "log.txt", bits, [7] * 260, restarts=(1, 2, 3))
    rows = read_log(path)
    assert rows.shape == (260, 4)
    assert rows[0, 0] == 1 and rows[-1, 0] == 260


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("1 0 0 0\n2 1 x 0\n", "four counts"),
    ("1 0 0 0\n2 1 0\n", "four counts"),
    ("1 0 0 0\n3 1 0 0\n", "numbered"),
    ("2 0 0 0\n3 1 0 0\n", "start at sample 1"),
    ("1 2 0 0\n", "not 0 or 1"),
])
def test_log_rejects_garbled_lines(tmp_path, text, message):
    path = tmp_path / "log.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_log(path)


def test_log_missing_or_short(tmp_path):
    with pytest.raises(MeasureError):
        read_log(tmp_path / "none.txt")
    bits = np.ones(100, dtype=int)
    with pytest.raises(MeasureError, match="needed"):
        first_word(write_log(tmp_path / "log.txt", bits, [0] * 100), bits)


# ----------------------------------------------------------------------------
# Event file and harness output
# ----------------------------------------------------------------------------

def test_events_in_whole_femtoseconds(tmp_path):
    path = tmp_path / "events.txt"
    count = write_events(path, [(0.0, 0, 0, 1), (1.0000000004e-6, 1, 0, 1), (2.5e-6 + 0.6e-15, 0, 1, 0)])
    assert count == 3
    assert path.read_text() == "0 0 0 1\n1000000000 1 0 1\n2500000001 0 1 0\n"


def test_events_in_one_femtosecond_keep_the_later_levels(tmp_path):
    path = tmp_path / "events.txt"
    assert write_events(path, [(0.0, 0, 0, 0), (1e-6, 1, 0, 0), (1e-6 + 2e-16, 1, 1, 0)]) == 2
    assert path.read_text().splitlines()[-1] == "1000000000 1 1 0"


@pytest.mark.parametrize("rows, match", [
    ([], "no events"),
    ([(0.0, 0, 0, 0), (2e-6, 1, 0, 0), (1e-6, 0, 0, 0)], "out of order"),
    ([(-1e-9, 0, 0, 0)], "out of order"),
    ([(0.0, 0, 2, 0)], "0 or 1"),
    ([(0.0, 0, 1)], "0 or 1"),
    ([(float("nan"), 0, 1, 0)], "not a number"),
])
def test_events_reject_bad_rows(tmp_path, rows, match):
    with pytest.raises(MeasureError, match=match):
        write_events(tmp_path / "events.txt", rows)


def test_played_needs_every_event_and_the_end():
    played("events = 12\ndone\n", 12)
    for text, match in [("events = 11\ndone\n", "11 of 12"), ("events = 12\n", "before its last"),
                        ("done\n", "0 event counts"), ("events = 12\nevents = 12\ndone\n", "2 event counts"),
                        ("events = twelve\ndone\n", "exactly one")]:
        with pytest.raises(MeasureError, match=match):
            played(text, 12)


# ----------------------------------------------------------------------------
# Playback in Icarus
# ----------------------------------------------------------------------------

PERIOD = 1e-6
RAMP   = 2e-9
VDD    = 1.2


def waveforms(bits, bs_after_fall=20e-9, releases=(3, 6)):
    # CLK rises at k us. RSTN is released 1 ns after the rising edges in
    # releases and asserted 300 ns before the second one. Bit k of the
    # window is driven after the fall before rising edge releases[-1] + k + 1.
    cycles = releases[-1] + len(bits) + 2
    changes = {"clk": [], "rstn": [], "bs": []}
    for cycle in range(1, cycles + 1):
        changes["clk"] += [(cycle * PERIOD, 1), (cycle * PERIOD + PERIOD / 2, 0)]
    changes["rstn"] = [(releases[0] * PERIOD + 1e-9, 1), (releases[1] * PERIOD - 300e-9, 0),
                       (releases[1] * PERIOD + 1e-9, 1)]
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            changes["bs"].append(((releases[-1] + k) * PERIOD + PERIOD / 2 + bs_after_fall, bit))
            level = bit

    # One time axis through every ramp, so that each crossing is exact
    vertices = {}
    for name, edges in changes.items():
        points, old = [(0.0, 0.0)], 0
        for time, new in edges:
            points += [(time - RAMP / 2, old * VDD), (time + RAMP / 2, new * VDD)]
            old = new
        points.append(((cycles + 1) * PERIOD, old * VDD))
        vertices[name] = points
    time = np.unique(np.concatenate([[point[0] for point in points] for points in vertices.values()]))
    return time, *(np.interp(time, *zip(*vertices[name])) for name in ("clk", "rstn", "bs"))


def play(folder, bits, **options):
    time, clk, rstn, bs = waveforms(bits, **options)
    events = write_events(folder / "sinc3_events.txt", interface.playback(time, clk, rstn, bs, VDD / 2))
    played(model.run(folder, "sinc3_playback", SOURCES, []), events)
    return first_word(folder / "sinc3_playback.txt", bits)


def test_playback_word_equals_bit_true(tmp_path):
    bits = (np.random.default_rng(7).random(300) < 0.37).astype(int)
    figures = play(tmp_path, bits)
    assert figures["sinc3_first_word"] == word(bits, 256)
    assert figures["sinc3_word_error"] == 0
    assert figures["sinc3_bit_mismatches"] == 0
    assert figures["sinc3_dvalid_early"] == 0


def test_playback_follows_the_bs_edge(tmp_path):
    # BS changing just after the rising edge reaches the decimator a cycle late
    bits = (np.random.default_rng(7).random(300) < 0.37).astype(int)
    figures = play(tmp_path, bits, bs_after_fall=PERIOD / 2 + 1e-9)
    assert figures["sinc3_bit_mismatches"] > 50
    assert figures["sinc3_word_error"] > 0


def test_playback_rejects_a_garbled_event_file(tmp_path):
    (tmp_path / "sinc3_events.txt").write_text("0 0 0 0\n1000 1 x 0\n")
    with pytest.raises(MeasureError, match="vvp failed"):
        model.run(tmp_path, "sinc3_playback", SOURCES, [])


def test_playback_without_an_event_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="vvp failed"):
        model.run(tmp_path, "sinc3_playback", SOURCES, [])
