import sys

import pytest

from bench_control import BENCHES

sys.path.insert(0, str(BENCHES))

import mc_summary  # noqa: E402


def write_values(folder, rows):
    path = folder / "values.csv"
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},MHz,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def edges(values, corner="ss_cold"):
    return [("mismatch_edge", f"{corner} sample {number}", value) for number, value in enumerate(values, 1)]


def test_mean_and_sigma():
    values = mc_summary.summary({1: 0.98, 2: 1.00, 3: 1.02, 4: 1.00}, 4, 1.0, 0.94, 1.06)
    assert values["mean"] == pytest.approx(1.0)
    assert values["sigma"] == pytest.approx(0.0163299, rel=1e-4)
    assert values["sigma_pct"] == pytest.approx(1.63299, rel=1e-4)
    assert values["missing"] == [] and values["outside"] == []


@pytest.mark.parametrize("values, worst, sample", [
    ({1: 0.93, 2: 1.05}, 0.93, 1),
    ({1: 1.05, 2: 0.93}, 0.93, 2),
    ({1: 0.97, 2: 1.08}, 1.08, 2),
    ({1: 1.08, 2: 0.97}, 1.08, 1),
], ids=["low_first", "low_last", "high_last", "high_first"])
def test_worst_is_farthest_from_target(values, worst, sample):
    result = mc_summary.summary(values, 2, 1.0, 0.94, 1.06)
    assert result["worst"] == worst and result["worst_sample"] == sample
    assert result["outside"] == [sample]


def test_missing_sample_fails(tmp_path, capsys):
    path = write_values(tmp_path, [("noise", "ss_cold", 150)] + edges([1.0, 1.01])[:1] + [("mismatch_edge", "ss_cold sample 3", 0.99)])
    status = mc_summary.main([str(path), "--row", "mismatch_edge", "--samples", "3", "--target", "1"])
    out = capsys.readouterr().out
    assert status == 1
    assert "| samples without a value | 2 |" in out


def test_whole_run(tmp_path, capsys):
    path = write_values(tmp_path, edges([0.99, 1.01, 1.00]))
    status = mc_summary.main([str(path), "--row", "mismatch_edge", "--samples", "3", "--target", "1", "--min", "0.94", "--max", "1.06"])
    out = capsys.readouterr().out
    assert status == 0
    assert "Row mismatch_edge at ss_cold" in out
    assert "| sigma | 0.0100 MHz (1.00%) |" in out


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nmismatch_edge,ss_cold sample 1,abc\n",
    "row,where,value\nmismatch_edge,ss_cold sample 1,nan\n",
    "row,where,value\nmismatch_edge,ss_cold,1.0\n",
    "row,where,value\nmismatch_edge,ss_cold sample 1,1.0\nmismatch_edge,ss_cold sample 1,1.0\n",
    "row,where,value\nmismatch_edge,ss_cold sample 1,1.0\nmismatch_edge,ss_hot sample 2,1.0\n",
    "row,where,value\nnoise,ss_cold,150\n",
], ids=["empty", "garbled", "not_finite", "no_sample", "twice", "two_corners", "no_row"])
def test_bad_table_fails(text, tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(text)
    assert mc_summary.main([str(path), "--row", "mismatch_edge", "--samples", "1", "--target", "1"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path):
    assert mc_summary.main([str(tmp_path / "none.csv"), "--row", "mismatch_edge", "--samples", "1", "--target", "1"]) == 1
