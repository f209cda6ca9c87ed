# ============================================================================
# test_rules.py   Known-answer tests of the layout rule measurement
# ============================================================================

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = sorted((ROOT / "tests" / "cases").glob("*.json"))
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
VIOLATION = re.compile(r"^(LU\.b|M[1-5]\.[ef]|TM2\.bR) +\S")

# Layer Table of the SG13G2 Layout Rules (Section 2), kept apart from the
# script's copy so that a wrong number there fails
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
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

FIGURES = {
    "lu_b_nplus_areas", "lu_b_ties", "lu_b_violations", "lu_b_worst_um",
    "wide_space_violations_metal1", "wide_space_violations_metal2", "wide_space_violations_metal3",
    "wide_space_violations_metal4", "wide_space_violations_metal5", "wide_space_violations_topmetal2",
}

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_gds(path, shapes, cell="case", layers=LAYERS):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *box in shapes:
        top.shapes(layout.layer(*layers[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def split_output(text):
    figures, violations = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
        else:
            assert VIOLATION.match(line), f"bad line: {line!r}"
            violations.append(line)
    return figures, violations


def measure(capsys, path, cell="case"):
    code = rules.main([str(path), cell])
    out = capsys.readouterr().out
    return code, *split_output(out)


def fails_to_read(capsys, path, cell="case", match=None):
    code = rules.main([str(path), cell])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.out == ""
    if match:
        assert re.search(match, captured.err), captured.err


def load_case(path):
    return json.loads(path.read_text())


# ----------------------------------------------------------------------------
# Known layouts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(tmp_path, capsys, path):
    case = load_case(path)
    gds = write_gds(tmp_path / "case.gds", case["shapes"])
    code, figures, violations = measure(capsys, gds)

    assert code == case["exit"]
    assert set(figures) == FIGURES
    for name, value in case["figures"].items():
        assert figures[name] == pytest.approx(float(value), abs=0.005), name

    counted = sum(value for name, value in figures.items() if "violations" in name)
    assert len(violations) == counted
    for expected in case["lines"]:
        assert any(line.startswith(expected) for line in violations), (expected, violations)


def test_cases_cover_both_outcomes():
    exits = [load_case(path)["exit"] for path in CASES]
    assert exits.count(0) >= 10 and exits.count(1) >= 10


def test_metal_moved_to_another_layer(tmp_path, capsys):
    # The Metal2 case drawn on Metal1 passes, since Metal1 allows 0.22 um
    case = load_case(ROOT / "tests" / "cases" / "m2_space_0_23.json")
    shapes = [["Metal1", *box] for _, *box in case["shapes"]]
    code, figures, violations = measure(capsys, write_gds(tmp_path / "moved.gds", shapes))
    assert code == 0 and violations == []
    assert figures["wide_space_violations_metal1"] == 0
    assert figures["wide_space_violations_metal2"] == 0


def test_layout_in_hierarchy(tmp_path, capsys):
    # The far strip sits in a child cell placed 10 um to the right
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    child = layout.create_cell("strip")
    child.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 14, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 0))))
    for name, *box in load_case(ROOT / "tests" / "cases" / "lu_b_far_end_15um.json")["shapes"][:3]:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    path = tmp_path / "hier.gds"
    layout.write(str(path))

    code, figures, violations = measure(capsys, path)
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)
    assert violations[0].startswith("LU.b    N+ part (19.000, 0.000) to (24.000, 1.000) um")


# ----------------------------------------------------------------------------
# Inputs that can't be measured
# ----------------------------------------------------------------------------

GOOD = [["Activ", -3, 0, -1, 1], ["pSD", -3.2, -0.2, -0.8, 1.2], ["Cont", -2.08, 0.42, -1.92, 0.58],
        ["Activ", 0, 0, 14, 1]]


def test_missing_file(tmp_path, capsys):
    fails_to_read(capsys, tmp_path / "absent.gds", match="no such file")


def test_missing_cell(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", GOOD)
    fails_to_read(capsys, path, cell="ts_sensor", match="no cell 'ts_sensor' \\(top cells: case\\)")


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    fails_to_read(capsys, path, match="cannot read")


def test_truncated_file(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", GOOD)
    path.write_bytes(path.read_bytes()[:60])
    fails_to_read(capsys, path, match="cannot read")


def test_empty_cell(tmp_path, capsys):
    fails_to_read(capsys, write_gds(tmp_path / "a.gds", []), match="holds no polygons")


def test_cell_with_text_only(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("case")
    top.shapes(layout.layer(8, 25)).insert(db.Text("VSS", 0, 0))
    path = tmp_path / "a.gds"
    layout.write(str(path))
    fails_to_read(capsys, path, match="holds no polygons")


def test_unknown_layer(tmp_path, capsys):
    layers = {**LAYERS, "stray": (255, 99)}
    path = write_gds(tmp_path / "a.gds", GOOD + [["stray", 50, 50, 51, 51]], layers=layers)
    fails_to_read(capsys, path, match="layer 255/99 is not in the kit's layer table")


def test_missing_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    fails_to_read(capsys, write_gds(tmp_path / "a.gds", GOOD), match="cannot read the kit's layer table")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)


def test_cli_exit_codes(tmp_path):
    good = write_gds(tmp_path / "good.gds", GOOD)
    result = run_cli(good, "case")
    assert result.returncode == 0, result.stderr
    assert split_output(result.stdout)[0]["lu_b_worst_um"] == pytest.approx(15.0, abs=0.005)

    bad = write_gds(tmp_path / "bad.gds", load_case(ROOT / "tests" / "cases" / "lu_b_far_end_25um.json")["shapes"])
    result = run_cli(bad, "case")
    assert result.returncode == 1
    assert split_output(result.stdout)[0]["lu_b_violations"] == 1

    for args in [(tmp_path / "absent.gds", "case"), (good, "nocell")]:
        result = run_cli(*args)
        assert result.returncode == 2 and result.stdout == ""
        assert result.stderr.startswith("rules: ")

    result = run_cli(good)
    assert result.returncode == 2 and result.stdout == ""
