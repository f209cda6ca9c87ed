# ============================================================================
# test_ci_cpu.py   CPU summary of the CI run
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("cpu", ROOT / ".ci" / "cpu.py")
cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu)


def write(path, text):
    path.write_text(text)
    return path


def test_total_adds_shell_and_children(tmp_path):
    times = write(tmp_path / "times.txt", "0m1.500s 0m0.250s\n2m3.000s 1m0.125s\n")
    assert cpu.total_cpu(times) == pytest.approx(1.75 + 123 + 60.125)


def test_ratio_against_the_bench(tmp_path, capsys):
    times = write(tmp_path / "times.txt", "0m0.000s 0m0.000s\n100m0.000s 0m0.000s\n")
    log = write(tmp_path / "command.log", "iterations_per_cycle = 1774\ncpu_s = 1500\n")
    cpu.main(times, log)
    assert "6000 s in all, 1500 s in the whole-IP bench at typ, ratio 4.00 (within" in capsys.readouterr().out


@pytest.mark.parametrize("bench, word", [(1000, "within"), (600, "above")])
def test_ratio_printed_with_its_side_of_7(tmp_path, capsys, bench, word):
    times = write(tmp_path / "times.txt", "0m0.000s 0m0.000s\n100m0.000s 0m0.000s\n")
    log = write(tmp_path / "command.log", f"cpu_s = {bench}\n")
    cpu.main(times, log)
    out = capsys.readouterr().out
    assert f"ratio {6000 / bench:.2f} ({word}" in out


@pytest.mark.parametrize("text", ["", "0m1.0s 0m0.0s\n", "1.0 0.5\n2.0 0.5\n", "0m1.0s\n0m2.0s 0m0.1s\nextra\n"])
def test_garbled_times_fail(tmp_path, text):
    with pytest.raises(ValueError):
        cpu.total_cpu(write(tmp_path / "times.txt", text))


@pytest.mark.parametrize("text", ["", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = 0\n"])
def test_bench_cpu_must_be_one_positive_line(tmp_path, text):
    times = write(tmp_path / "times.txt", "0m0.000s 0m0.000s\n1m0.000s 0m0.000s\n")
    with pytest.raises(ValueError):
        cpu.main(times, write(tmp_path / "command.log", text))
