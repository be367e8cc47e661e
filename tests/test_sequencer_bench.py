import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FILES = [
    "rtl/megaf_seq.sv",
    "benches/sequencer/megaf_seq_model.sv",
    "benches/sequencer/megaf_seq_bench.sv",
    "benches/sequencer/run_bench.py",
]
FAILURES = re.compile(r"^failures = (\d+)$")


def copy_tree(tmp_path):
    for relative in FILES:
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, target)
    return tmp_path


def run_bench(root, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    result = subprocess.run([sys.executable, str(root / "benches" / "sequencer" / "run_bench.py")],
                            cwd=root, env=env, capture_output=True, text=True, timeout=120)
    lines = result.stdout.splitlines()
    return result, lines


def failures_of(result, lines):
    assert result.returncode == 0, result.stderr
    assert len(lines) == 1, result.stdout
    match = FAILURES.match(lines[0])
    assert match, result.stdout
    return int(match.group(1))


def test_clean_design_passes(tmp_path):
    result, lines = run_bench(copy_tree(tmp_path))
    assert failures_of(result, lines) == 0, result.stderr


def test_planted_fault_caught(tmp_path):
    root = copy_tree(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "hold_limit_one_late.patch")],
                             cwd=root, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result, lines = run_bench(root)
    assert failures_of(result, lines) > 0
    assert "sleep of 129 cycles" in result.stderr


def test_missing_model_fails(tmp_path):
    root = copy_tree(tmp_path)
    (root / "benches" / "sequencer" / "megaf_seq_model.sv").unlink()
    result, lines = run_bench(root)
    assert result.returncode != 0
    assert not lines


def test_garbled_bench_fails(tmp_path):
    root = copy_tree(tmp_path)
    bench = root / "benches" / "sequencer" / "megaf_seq_bench.sv"
    text = bench.read_text()
    bench.write_text(text[: len(text) // 2])
    result, lines = run_bench(root)
    assert result.returncode != 0
    assert not lines


def test_design_that_does_not_compile_fails(tmp_path):
    root = copy_tree(tmp_path)
    design = root / "rtl" / "megaf_seq.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    result, lines = run_bench(root)
    assert result.returncode != 0
    assert not lines


def test_time_out_fails(tmp_path):
    root = copy_tree(tmp_path)
    bench = root / "benches" / "sequencer" / "megaf_seq_bench.sv"
    text = bench.read_text()
    limit = re.search(r"localparam int CYCLE_LIMIT +=( \d+);", text)
    assert limit, "no cycle limit in the bench"
    bench.write_text(text[: limit.start(1)] + " 2000" + text[limit.end(1) :])
    result, lines = run_bench(root)
    assert result.returncode != 0
    assert not lines
    assert "time-out" in result.stderr


def test_missing_simulator_fails(tmp_path):
    result, lines = run_bench(copy_tree(tmp_path), {"IVERILOG": str(tmp_path / "absent" / "iverilog")})
    assert result.returncode != 0
    assert not lines
