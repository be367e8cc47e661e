import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db

import flow_report
from flow_report import ReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "megaf_seq"
CORNERS = ("slow", "fast")
CORES = 1

# metal layers whose port shapes the deck must see as drawn metal
METAL_LAYERS = (8, 10, 30, 50, 67, 126, 134)
PIN_DATATYPE = 2
DRAWN_DATATYPE = 0


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return pathlib.Path(value)


def stage_folder(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


# stock flow

def run_flow():
    # Every run starts empty, since make takes a step whose log survived a
    # failure for done.
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    makefile = environment("FLOW_HOME") / "Makefile"
    # Yosys's abc can hang where TERM is unset and TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    with open(WORK / "make.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {WORK / 'make.log'}")


# kit DRC

def drawn_pins(source, target):
    # The flow streams port shapes on the pin datatype. A copy on the drawn
    # datatype lets the deck judge any part that no wire covers.
    layout = db.Layout()
    layout.read(str(source))
    for number in METAL_LAYERS:
        pins = layout.find_layer(number, PIN_DATATYPE)
        if pins is None:
            continue
        drawn = layout.layer(number, DRAWN_DATATYPE)
        for cell in layout.each_cell():
            cell.shapes(drawn).insert(cell.shapes(pins))
    layout.write(str(target))


def run_drc(gds):
    folder = WORK / "drc"
    folder.mkdir()
    layout = folder / f"{DESIGN}.gds"
    drawn_pins(gds, layout)
    deck = environment("PDK_ROOT") / PLATFORM / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not deck.is_file():
        raise FlowError(f"{deck}: no such DRC runner")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    # Density rules are global to the chip, and its fill sets them, so the
    # macro alone is not judged on them. The runner takes its thread count
    # for every deck from the density option.
    command = [python, str(deck), f"--path={layout}", f"--topcell={DESIGN}", f"--run_dir={folder / 'run'}",
               "--mp=1", "--density_thr=1", "--no_density", "--antenna"]
    with open(folder / "drc.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    databases = sorted((folder / "run").glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"the kit's DRC left {len(databases)} marker databases, see {folder / 'drc.log'}")
    markers = flow_report.klayout_markers(databases[0])
    # The runner exits with 1 where it finds violations, and with 0 on a clean layout.
    if result.returncode not in (0, 1) or (result.returncode == 1) != (markers > 0):
        raise FlowError(f"the kit's DRC exited with {result.returncode} and {markers} markers, "
                        f"see {folder / 'drc.log'}")
    return markers


# figures

def figures():
    reports = stage_folder("reports")
    logs = stage_folder("logs")

    (setup, hold), slacks = flow_report.slack_figures(
        flow_report.read(reports / "6_finish_corners.rpt"),
        flow_report.read(reports / "6_finish.rpt"),
        CORNERS)
    markers, antenna = flow_report.route_violations(
        flow_report.read(reports / "5_route_drc.rpt"),
        flow_report.read(logs / "5_2_route.log"))

    gds = stage_folder("results") / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds}: no final layout")
    kit = run_drc(gds)

    for corner, worst in slacks.items():
        print(f"{corner}: setup {worst['setup']:.3f} ns, hold {worst['hold']:.3f} ns", file=sys.stderr)
    print(f"router markers {markers}, antenna nets {antenna}, kit DRC markers {kit}", file=sys.stderr)
    return setup, hold, markers + antenna + kit


def main():
    try:
        run_flow()
        setup, hold, violations = figures()
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
