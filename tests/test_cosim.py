# ============================================================================
# test_cosim.py   Bit-true sinc3 words and the co-simulation log
# ============================================================================

import numpy as np
import pytest

from measure.data import MeasureError
from measure.sinc3 import KERNEL, first_word, read_log, word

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
# Log of the co-simulated decimator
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
