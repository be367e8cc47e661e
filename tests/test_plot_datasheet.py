import math
import shutil
import struct
import sys

import pytest

from bench_control import ROOT

sys.path.insert(0, str(ROOT / "doc" / "figures"))

import plot_datasheet  # noqa: E402

CORNERS = {"tt": 1.0, "ss_cold": 0.98}
EXTRACTED = "* The cells of bench lock\n* ota, extracted by the project\n.subckt ota VDD VSS\n.ends\n" + "".join(
    f"* {cell}, extracted by Magic\n.subckt {cell} P N VSS\n.ends\n" for cell in ("cap_c1", "cap_c2", "cap_c3"))
SCHEMATIC = "* The cells of bench lock\n* ota\n.subckt ota VDD VSS\n.ends\n"


def gain_db(frequency, edge_hz):
    # third-order Butterworth 0.5 dB down at the edge
    return -10 * math.log10(1 + (10 ** 0.05 - 1) * (frequency / edge_hz) ** 6)


def write_values(run, rows):
    lines = ["row,where,value,unit,netlist"] + [",".join(str(field) for field in row) for row in rows]
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("\r\n".join(lines) + "\r\n")


def write_cells(folder, text=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)


def write_response(folder, edge_hz):
    write_cells(folder)
    frequencies = [1e3 * 10 ** (step / 400) for step in range(1721)]
    lines = [" frequency       gain_db        "] + [f"{frequency:.8e} {gain_db(frequency, edge_hz):.8e} " for frequency in frequencies]
    (folder / "response.txt").write_text("\n".join(lines) + "\n")


def write_wake(folder):
    write_cells(folder)
    lines = [" time            output          en_v            ready_v         vtune_v        "]
    for step in range(2801):
        time = step * 1e-7
        en = 1.2 if 3e-6 <= time < 150e-6 or time >= 250e-6 else 0.0
        ready = 1.2 if 130e-6 <= time < 150e-6 or time >= 256e-6 else 0.0
        output = 0.05 * (1 - math.exp(-(time - 256e-6) / 2e-6)) if time >= 256e-6 else 0.0
        lines.append(f"{time:.8e} {output:.8e} {en:.8e} {ready:.8e} {0.68:.8e} ")
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")


def write_model(run, corners):
    for corner in corners:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_edges.txt").write_text("".join(f"{1e6 + 2e3 * (sample % 11 - 5):.6e}\n" for sample in range(200)))


def make_run(tmp_path):
    run = tmp_path / "megaf"
    rows = [("edge_tt", "tt", CORNERS["tt"], "MHz", "configured")]
    rows += [("edge", corner, edge, "MHz", "configured") for corner, edge in CORNERS.items()]
    rows += [("wake_ready", "tt temp=125", 6.2, "us", "configured")]
    rows += [("mismatch_edge", f"{corner} sample {sample}", 1.0 + 0.004 * (sample % 5 - 2), "MHz", "configured")
             for corner in ("ss_cold", "ss_hot") for sample in range(1, 31)]
    write_values(run, rows)
    for corner in ("ss_cold", "ss_hot"):
        for sample in range(1, 31):
            write_cells(run / "spec" / "quadrature" / f"{corner}_sample_{sample}")
    for corner, edge in CORNERS.items():
        write_response(run / "spec" / "lock" / corner, edge * 1e6)
    write_wake(run / "spec" / "wake" / "tt_temp_125")
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_values_table_is_read(tmp_path):
    values = plot_datasheet.read_values(make_run(tmp_path))
    assert values[0] == plot_datasheet.Value("edge_tt", "tt", 1.0, "MHz", "configured")
    samples, wheres = plot_datasheet.mismatch_samples(values)
    assert sorted(samples) == ["ss_cold", "ss_hot"]
    assert len(samples["ss_hot"]) == 30 and wheres[0] == "ss_cold sample 1"


def test_netlist_from_cells(tmp_path):
    run = make_run(tmp_path)
    curves = plot_datasheet.read_response(run, plot_datasheet.read_values(run))
    assert {curve["netlist"] for curve in curves} == {"OTA and capacitor arrays extracted"}
    write_cells(run / "spec" / "lock" / "tt", SCHEMATIC)
    assert plot_datasheet.simulated(run / "spec" / "lock" / "tt") == "schematic"
    (run / "spec" / "lock" / "tt" / "cells.spice").unlink()
    with pytest.raises(plot_datasheet.PlotError, match="holds no cells.spice"):
        plot_datasheet.simulated(run / "spec" / "lock" / "tt")


def test_mixed_netlists_fail(tmp_path):
    run = make_run(tmp_path)
    write_cells(run / "spec" / "quadrature" / "ss_hot_sample_7", SCHEMATIC)
    _, wheres = plot_datasheet.mismatch_samples(plot_datasheet.read_values(run))
    with pytest.raises(plot_datasheet.PlotError, match="several netlists"):
        plot_datasheet.samples_netlist(run, wheres)


def test_edge_is_read_from_gain_column(tmp_path):
    run = make_run(tmp_path)
    curves = plot_datasheet.read_response(run, plot_datasheet.read_values(run))
    assert [curve["where"] for curve in curves] == ["tt", "ss_cold"]
    assert curves[0]["edge_hz"] == pytest.approx(1.0e6, rel=1e-4)
    assert curves[1]["edge_hz"] == pytest.approx(0.98e6, rel=1e-4)


def test_swapped_columns_fail(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "lock" / "tt" / "response.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" gain_db frequency"] + lines[1:]) + "\n")
    with pytest.raises(plot_datasheet.PlotError, match="columns gain_db frequency"):
        plot_datasheet.read_response(run, plot_datasheet.read_values(run))


def test_edge_against_printed_figure(tmp_path):
    run = make_run(tmp_path)
    write_response(run / "spec" / "lock" / "ss_cold", 1.03e6)
    with pytest.raises(plot_datasheet.PlotError, match="prints an edge of 0.9800 MHz at ss_cold"):
        plot_datasheet.read_response(run, plot_datasheet.read_values(run))


def test_wake_is_last_rise_of_en(tmp_path):
    run = make_run(tmp_path)
    curves = plot_datasheet.read_wake(run, plot_datasheet.read_values(run))
    assert curves[0]["where"] == "tt temp=125"
    assert curves[0]["wake_s"] == pytest.approx(250e-6, abs=1e-7)
    assert curves[0]["time_us"][0] == pytest.approx(-10, abs=0.1)
    assert curves[0]["time_us"][-1] == pytest.approx(30, abs=0.1)


def test_missing_run_folder(tmp_path, capsys):
    assert plot_datasheet.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "out")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_values_table(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(plot_datasheet.PlotError, match="values.csv is missing"):
        plot_datasheet.read_values(run)


def test_bench_folder_without_data_file(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "lock" / "ss_cold" / "response.txt").unlink()
    with pytest.raises(plot_datasheet.PlotError, match="ss_cold holds no response.txt"):
        plot_datasheet.read_response(run, plot_datasheet.read_values(run))


def test_folder_without_figure_fails(tmp_path):
    run = make_run(tmp_path)
    write_response(run / "spec" / "lock" / "ff_hot", 1.0e6)
    with pytest.raises(plot_datasheet.PlotError, match="no figure of the lock bench at ff_hot"):
        plot_datasheet.read_response(run, plot_datasheet.read_values(run))


def test_garbled_data_line(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "wake" / "tt_temp_125" / "wake.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_datasheet.PlotError, match=r"wake.txt:101: .* is not a number"):
        plot_datasheet.read_wake(run, plot_datasheet.read_values(run))


def test_short_data_line(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "lock" / "tt" / "response.txt"
    path.write_text(path.read_text() + "1.0e7\n")
    with pytest.raises(plot_datasheet.PlotError, match="garbled line of 1 fields, expected 2"):
        plot_datasheet.read_response(run, plot_datasheet.read_values(run))


@pytest.mark.parametrize("line, message", [
    ("edge,tt,,MHz,configured", "garbled line"),
    ("edge,tt,nan,MHz,configured", "is not finite"),
    ("edge,tt,0.98 MHz,MHz,configured", "is not a number"),
    ("edge,tt,0.98,MHz", "garbled line"),
], ids=["empty", "nan", "unit", "short"])
def test_garbled_values_line(tmp_path, line, message):
    run = make_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\r\n")
    with pytest.raises(plot_datasheet.PlotError, match=message):
        plot_datasheet.read_values(run)


def test_no_mismatch_samples(tmp_path):
    run = tmp_path / "megaf.sim.lock"
    write_values(run, [("edge", "tt", 1.0, "MHz", "configured")])
    with pytest.raises(plot_datasheet.PlotError, match="no sample of mismatch_edge"):
        plot_datasheet.mismatch_samples(plot_datasheet.read_values(run))


def test_model_without_edges_file(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "model" / "ss_cold").mkdir(parents=True)
    with pytest.raises(plot_datasheet.PlotError, match="ss_cold holds no model_edges.txt"):
        plot_datasheet.model_edges(run, ["ss_cold"])


def test_model_edges_in_megahertz(tmp_path):
    run = make_run(tmp_path)
    write_model(run, ["ss_cold", "ss_hot"])
    edges = plot_datasheet.model_edges(run, ["ss_cold", "ss_hot"])
    assert len(edges["ss_hot"]) == 200
    assert min(edges["ss_cold"]) == pytest.approx(0.99) and max(edges["ss_cold"]) == pytest.approx(1.01)


def test_nothing_drawn_on_failure(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "spec" / "wake" / "tt_temp_125" / "wake.txt").unlink()
    out = tmp_path / "out"
    assert plot_datasheet.main([str(run), "--out", str(out)]) == 1
    assert "tt_temp_125 holds no wake.txt" in capsys.readouterr().err
    assert not out.exists()


def test_curves_drawn(tmp_path, capsys):
    import matplotlib  # noqa: F401
    run = make_run(tmp_path)
    write_model(run, ["ss_cold", "ss_hot"])
    out = tmp_path / "out"
    assert plot_datasheet.main([str(run), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    for name in ("response", "wake", "mismatch"):
        path = out / f"{name}.png"
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 60_000
        assert f"{path}:" in printed and str(run) in printed


def test_asked_curve_without_bench(tmp_path, capsys):
    run = make_run(tmp_path)
    shutil.rmtree(run / "spec" / "wake")
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "out"), "--curve", "wake"]) == 1
    assert "holds no runs of the wake bench" in capsys.readouterr().err
