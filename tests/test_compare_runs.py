import sys

import pytest

from bench_control import BENCHES, CASES

sys.path.insert(0, str(BENCHES))

import compare_runs  # noqa: E402


def run(capsys, *arguments):
    status = compare_runs.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_known_changes(capsys):
    status, out, _ = run(capsys, CASES / "step_base.txt", CASES / "step_relaxed.txt", "--bench", "lock", "--corner", "tt",
                         "--scale", "preset_error_mv=30")
    assert status == 0
    assert "| vtune_v | 0.75 | 0.75075 | +0.100% |" in out
    assert "| supply_ua | 400 | 399.4 | -0.150% |" in out
    assert "| preset_error_mv | -2 | -2.03 | -0.100% of the scale |" in out
    assert "| ready_us | 127 | 127 | +0.000% |" in out
    assert "Largest change -0.150% on supply_ua, within 0.2%." in out


def test_figure_near_zero_fails_against_itself(capsys):
    status, out, _ = run(capsys, CASES / "step_base.txt", CASES / "step_relaxed.txt", "--bench", "lock", "--corner", "tt")
    assert status == 1
    assert "Largest change -1.500% on preset_error_mv, outside 0.2%." in out


@pytest.mark.parametrize("base, relaxed, worst", [
    ({"first": 1.0, "second": 2.0}, {"first": 1.001, "second": 2.006}, "second"),
    ({"second": 2.0, "first": 1.0}, {"second": 2.006, "first": 1.001}, "second"),
    ({"first": 1.0, "second": 2.0}, {"first": 0.997, "second": 2.002}, "first"),
    ({"second": 2.0, "first": 1.0}, {"second": 2.002, "first": 0.997}, "first"),
], ids=["larger_last", "larger_first", "negative_first", "negative_last"])
def test_worst_is_largest_change(base, relaxed, worst):
    rows, largest = compare_runs.compare(base, relaxed, {})
    assert largest[0] == worst
    assert len(rows) == 2


def test_sign_of_change():
    _, largest = compare_runs.compare({"edge_mhz": 1.0}, {"edge_mhz": 0.998}, {})
    assert largest[3] == pytest.approx(-0.2)


@pytest.mark.parametrize("case, message", [
    ("step_missing.txt", "figures printed by one run only: supply_ua"),
    ("step_garbled.txt", "figure supply_ua is not a number"),
])
def test_bad_input_fails(capsys, case, message):
    status, _, err = run(capsys, CASES / "step_base.txt", CASES / case, "--bench", "lock", "--corner", "tt")
    assert status == 2
    assert message in err


def test_missing_bench_line_fails(capsys):
    status, _, err = run(capsys, CASES / "step_base.txt", CASES / "step_relaxed.txt", "--bench", "wake", "--corner", "tt")
    assert status == 2
    assert "expected one line of wake at tt, found 0" in err


def test_missing_file_fails(capsys, tmp_path):
    status, _, err = run(capsys, CASES / "step_base.txt", tmp_path / "absent.txt", "--bench", "lock", "--corner", "tt")
    assert status == 2
    assert "absent.txt" in err


@pytest.mark.parametrize("scale", ["preset_error_mv", "preset_error_mv=0", "preset_error_mv=-3", "absent_mv=30"])
def test_bad_scale_fails(capsys, scale):
    status, _, _ = run(capsys, CASES / "step_base.txt", CASES / "step_relaxed.txt", "--bench", "lock", "--corner", "tt",
                       "--scale", scale)
    assert status == 2
