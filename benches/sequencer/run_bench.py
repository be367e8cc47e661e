import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DESIGN = ROOT / "rtl" / "megaf_seq.sv"
SOURCES = [HERE / "megaf_seq_model.sv", HERE / "megaf_seq_bench.sv"]
TOP = "megaf_seq_bench"
FAILURES = re.compile(r"^failures = (\d+)$")
SUMMARY = re.compile(r"^(\d+) comparisons with the model, \d+ mismatches and (\d+) directed checks$")


class BenchError(Exception):
    pass


def tools():
    # vvp is taken from beside the iverilog on PATH, so that a second Icarus
    # elsewhere never runs a program that this one compiled.
    found = shutil.which(os.environ.get("IVERILOG", "iverilog"))
    if found is None:
        raise BenchError("iverilog is not on PATH")
    iverilog = pathlib.Path(found)
    vvp = iverilog.with_name("vvp")
    if not vvp.is_file():
        raise BenchError(f"no vvp beside {iverilog}")
    return iverilog, vvp


def simulate(work):
    iverilog, vvp = tools()
    for source in [DESIGN, *SOURCES]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    program = work / f"{TOP}.vvp"

    build = subprocess.run([str(iverilog), "-g2012", "-Wall", "-s", TOP, "-o", str(program),
                            str(DESIGN), *map(str, SOURCES)],
                           capture_output=True, text=True)
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog exited with {build.returncode}")

    # The bench ends itself after a fixed count of REF cycles, so no wall
    # clock limit is set here.
    run = subprocess.run([str(vvp), "-n", str(program)], capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    failures = []
    summaries = []
    for line in run.stdout.splitlines():
        failure = FAILURES.match(line.strip())
        summary = SUMMARY.match(line.strip())
        if failure:
            failures.append(int(failure.group(1)))
            continue
        if summary:
            summaries.append((int(summary.group(1)), int(summary.group(2))))
        sys.stderr.write(line + "\n")
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    if len(failures) != 1:
        raise BenchError(f"expected one failures line, found {len(failures)}")
    if len(summaries) != 1 or 0 in summaries[0]:
        raise BenchError("the bench compared or checked nothing")
    return failures[0]


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            failures = simulate(pathlib.Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="megaf_seq_") as work:
                failures = simulate(pathlib.Path(work))
    except (BenchError, OSError) as error:
        sys.stderr.write(f"sequencer bench: {error}\n")
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
