import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CORNERS = ("slow", "fast")


def case(name):
    return (CASES / name).read_text()


# slacks of each corner

def test_known_slacks_are_read_in_ns():
    slacks = flow_report.corner_slacks(case("flow_corners.txt"), CORNERS, "case")
    assert slacks["slow"]["setup"] == pytest.approx(9.363)
    assert slacks["slow"]["hold"] == pytest.approx(0.383)
    assert slacks["fast"]["setup"] == pytest.approx(9.740)
    assert slacks["fast"]["hold"] == pytest.approx(0.130)


def test_missed_slack_keeps_its_sign():
    slacks = flow_report.corner_slacks(case("flow_corners_fast_setup.txt"), CORNERS, "case")
    assert slacks["fast"]["setup"] == pytest.approx(-0.245)


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]])
@pytest.mark.parametrize("name, setup, hold", [
    ("flow_corners.txt", 9.363, 0.130),
    ("flow_corners_fast_setup.txt", -0.245, 0.042),
])
def test_worst_corner_is_taken(corners, name, setup, hold):
    slacks = flow_report.corner_slacks(case(name), corners, "case")
    assert flow_report.worst_slacks(slacks) == (pytest.approx(setup), pytest.approx(hold))


@pytest.mark.parametrize("name", [
    "flow_corners_ps.txt",
    "flow_corners_missing.txt",
    "flow_corners_garbled.txt",
])
def test_bad_corner_report_fails(name):
    with pytest.raises(ReportError):
        flow_report.corner_slacks(case(name), CORNERS, "case")


def test_unknown_corner_fails():
    with pytest.raises(ReportError):
        flow_report.corner_slacks(case("flow_corners.txt"), ("slow", "typical"), "case")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_report.read(tmp_path / "6_finish_corners.rpt")


# agreement with the final report

def test_corners_agree_with_final_report():
    worst, _ = flow_report.slack_figures(case("flow_corners.txt"), case("flow_finish.txt"), CORNERS)
    assert worst == (pytest.approx(9.363), pytest.approx(0.130))


def test_disagreement_with_final_report_fails():
    with pytest.raises(ReportError):
        flow_report.slack_figures(case("flow_corners_fast_setup.txt"), case("flow_finish.txt"), CORNERS)


def test_slack_marked_against_its_sign_fails():
    text = case("flow_finish.txt").replace("  0.13   slack (MET)", " -0.13   slack (MET)")
    with pytest.raises(ReportError):
        flow_report.finish_slacks(text, "case")


def test_final_report_without_worst_slack_fails():
    text = case("flow_finish.txt").replace("worst slack max 9.36", "worst slack max")
    with pytest.raises(ReportError):
        flow_report.finish_slacks(text, "case")


# routing and antenna violations

def test_clean_route_counts_nothing():
    assert flow_report.route_violations("", case("flow_route_clean.txt")) == (0, 0)


def test_route_violations_are_counted():
    markers = case("flow_route_markers.txt")
    assert flow_report.route_violations(markers, case("flow_route_violations.txt")) == (2, 1)


def test_markers_and_log_disagreeing_fails():
    with pytest.raises(ReportError):
        flow_report.route_violations(case("flow_route_markers.txt"), case("flow_route_clean.txt"))


def test_route_log_without_counts_fails():
    text = "\n".join(line for line in case("flow_route_clean.txt").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        flow_report.route_violations("", text)


def test_garbled_marker_file_fails():
    text = case("flow_route_markers.txt").replace("violation type: Short", "violation Short")
    with pytest.raises(ReportError):
        flow_report.route_markers(text, "case")


# kit DRC markers

def test_kit_markers_are_counted():
    assert flow_report.klayout_markers(CASES / "flow_drc_markers.lyrdb") == 2


def test_cut_marker_database_fails(tmp_path):
    path = tmp_path / "cut.lyrdb"
    text = case("flow_drc_markers.lyrdb")
    path.write_text(text[: text.index("<items>") + 20])
    with pytest.raises(ReportError):
        flow_report.klayout_markers(path)


def test_missing_marker_database_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_report.klayout_markers(tmp_path / "none.lyrdb")
