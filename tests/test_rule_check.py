import math
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


# layouts from the cases

def build(folder, case):
    # The shapes sit in a child cell, so every case also reads through the hierarchy.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case)
    body = layout.create_cell(case + "_body")
    top.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    for line in (CASES / f"rules_{case}.txt").read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        layer, datatype = int(fields[0]), int(fields[1])
        x1, y1, x2, y2 = map(float, fields[2:])
        body.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path


def check(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def figures(*paths):
    done = check(*paths)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("note: "):
            continue
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line}"
        found[match[1]] = float(match[2])
    return found, done.stdout


@pytest.fixture
def cases(tmp_path):
    return lambda *names: [build(tmp_path, name) for name in names]


# LU.b

@pytest.mark.parametrize("case, worst", [
    ("lu_b_near", 15.0),
    ("lu_b_far", 25.0),
    ("lu_b_between", 19.0),
    ("lu_b_long", 29.0),
])
def test_lu_b_worst_distance(cases, case, worst):
    found, _ = figures(*cases(case))
    assert found["lu_b_worst_um"] == pytest.approx(worst, abs=0.01)
    assert found[f"{case}_lu_b_worst_um"] == found["lu_b_worst_um"]


def test_lu_b_without_tie_is_unbounded(cases):
    found, output = figures(*cases("lu_b_no_tie"))
    assert math.isinf(found["lu_b_worst_um"])
    assert "no substrate tie" in output


def test_lu_b_without_nplus_is_zero(cases):
    found, output = figures(*cases("m1_space_pass"))
    assert found["lu_b_worst_um"] == 0
    assert "m1_space_pass has no N+ active area outside an N-well" in output


# wide-metal spacing

@pytest.mark.parametrize("case, margin, violations", [
    ("m1_space_pass", 0.03, 0),
    ("m1_space_fail", -0.04, 1),
    ("m1_short_run", 0.08, 0),
    ("m2_space_fail", -0.04, 1),
    ("m3_ten", -0.1, 1),
    ("tm2_space", -1.0, 1),
])
def test_wide_space(cases, case, margin, violations):
    found, _ = figures(*cases(case))
    assert found["wide_space_margin_um"] == pytest.approx(margin, abs=0.001)
    assert found["wide_space_violations"] == violations
    assert found[f"{case}_wide_space_margin_um"] == found["wide_space_margin_um"]
    assert found[f"{case}_wide_space_violations"] == violations


def test_wide_space_without_neighbours_reports_the_window(cases):
    found, output = figures(*cases("lu_b_near"))
    assert found["wide_space_margin_um"] == 1.0
    assert found["wide_space_violations"] == 0
    assert "no wide line with a neighbour" in output


# worst over files

@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_lu_b_worst_over_files(cases, order):
    found, _ = figures(*cases("lu_b_near", "lu_b_far")[::order])
    assert found["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert found["lu_b_near_lu_b_worst_um"] == pytest.approx(15.0, abs=0.01)
    assert found["lu_b_far_lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_wide_space_worst_over_files(cases, order):
    found, _ = figures(*cases("m1_space_fail", "m3_ten")[::order])
    assert found["wide_space_margin_um"] == pytest.approx(-0.1, abs=0.001)
    assert found["wide_space_violations"] == 2
    assert found["m1_space_fail_wide_space_margin_um"] == pytest.approx(-0.04, abs=0.001)


# inputs that cannot be judged

def test_missing_file_fails(cases, tmp_path):
    done = check(*cases("m1_space_pass"), tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert check(path).returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    assert check(path).returncode != 0


def test_truncated_file_fails(cases):
    path = cases("m1_space_pass")[0]
    path.write_bytes(path.read_bytes()[:200])
    assert check(path).returncode != 0


def test_file_without_top_cell_fails(tmp_path):
    path = tmp_path / "no_cell.gds"
    db.Layout().write(str(path))
    done = check(path)
    assert done.returncode != 0
    assert "no top cell" in done.stderr


def test_cell_without_shapes_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("blank")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    assert check(path).returncode != 0
