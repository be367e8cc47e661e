import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "megaf_seq.sv"
BENCH = ROOT / "tests" / "cases" / "sequencer_timing.sv"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+)$")


def run_bench(tmp_path, design_text=None):
    design = DESIGN
    if design_text is not None:
        design = tmp_path / "megaf_seq.sv"
        design.write_text(design_text)
    program = tmp_path / "sequencer_timing.vvp"
    iverilog = os.environ.get("IVERILOG", "iverilog")
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(program), str(design), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    assert "warning" not in build.stderr.lower(), build.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    assert "failures" in figures, result.stdout
    return figures, result.stdout


def patched(old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_sequence_timing(tmp_path):
    figures, out = run_bench(tmp_path)
    assert figures["failures"] == 0, out
    assert "FAIL" not in out
    assert figures["cold_ready_edge"] - figures["cold_clamp_release_edge"] >= 3
    assert figures["wake_ready_edge"] - figures["wake_clamp_release_edge"] >= 3
    assert figures["wake_hold_edge"] - figures["wake_bias_en_edge"] >= 10
    assert figures["gap_low_hold_edge"] >= 10
    assert figures["gap_high_hold_edge"] >= 10
    assert figures["repeat_second_ready_edge"] == 7
    assert figures["long_sleep_ready_edge"] == 128


def test_unknown_output_caught(tmp_path):
    # The hold flop loses its reset, so it stays unknown after reset.
    text = patched("""        if (!gap_reset_n) begin
            hold <= 1'b0;
        end else begin""", """        if (!gap_reset_n) begin
        end else begin""")
    figures, out = run_bench(tmp_path, text)
    assert figures["failures"] > 0
    assert "unknown output" in out


def test_clamp_released_with_ready_caught(tmp_path):
    text = patched("clamp   <= !(state == RUN || state == WAKE || (state == COLD && cold_release));",
                   "clamp   <= state != RUN;")
    figures, out = run_bench(tmp_path, text)
    assert figures["failures"] > 0
    assert figures["cold_clamp_release_edge"] == figures["cold_ready_edge"]
    assert figures["wake_clamp_release_edge"] == figures["wake_ready_edge"]


def test_hold_closed_through_gap_caught(tmp_path):
    text = patched("assign gap_reset_n = reset_n & ref_run;", "assign gap_reset_n = reset_n;")
    figures, out = run_bench(tmp_path, text)
    assert figures["failures"] > 0
    assert figures["gap_low_hold_open"] == 1


def test_sleep_counted_with_hold_open_caught(tmp_path):
    text = patched("            if (hold) begin\n", "            if (1'b1) begin\n")
    figures, out = run_bench(tmp_path, text)
    assert figures["failures"] > 0
    assert figures["short_wake_ready_edge"] == 7


def test_missing_design_fails(tmp_path):
    program = tmp_path / "missing.vvp"
    iverilog = os.environ.get("IVERILOG", "iverilog")
    build = subprocess.run([iverilog, "-g2012", "-o", str(program), str(tmp_path / "absent.sv"), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode != 0
