import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!", re.IGNORECASE)
MACRO = re.compile(r"^xmegaf\s", re.IGNORECASE)


class CopyError(Exception):
    pass


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CopyError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise CopyError(f"figure {name} is not finite: {value!r}")
        if name in values and values[name] != number:
            raise CopyError(f"figure {name} printed twice with different values")
        values[name] = number
    return values


def control_lines(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CopyError("the copy's control file needs exactly one .control section")
    return lines[starts[0] + 1 : ends[0]]


def fixture_lines(text):
    lines = text.splitlines()
    for line in lines:
        word = line.strip().lower()
        if word in (".control", ".endc", ".end") or MACRO.match(line.strip()):
            raise CopyError(f"a copy's netlist holds elements only, not {line.strip()!r}")
    return lines


def copy_deck(run_deck, control, settings, fixtures=()):
    lines = run_deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise CopyError("the run's deck needs exactly one .control section")
    netlist = lines[: starts[0]]

    # drop the macro
    kept = [line for line in netlist if not MACRO.match(line)]
    if len(netlist) - len(kept) != 1:
        raise CopyError("the run's deck must instantiate the macro exactly once, as xmegaf")

    presets = [f'set {variable} = "{value!r}"' for variable, value in settings.items()]
    return "\n".join(kept + list(fixtures) + [".control"] + presets + control + [".endc", ".end", ""])


def settings_from(arguments, values):
    settings = {}
    for argument in arguments:
        variable, separator, figure = argument.partition("=")
        if not separator or not variable or not figure:
            raise CopyError(f"setting must read VARIABLE=FIGURE: {argument!r}")
        if figure not in values:
            raise CopyError(f"the run printed no figure {figure}")
        settings[variable] = values[figure]
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs a bench's slave copy without the macro, at the Vtune that the macro's run reached.")
    parser.add_argument("--control", type=pathlib.Path, action="append", required=True,
                        help="file holding a .control section for the copy, run in the order given")
    parser.add_argument("--netlist", type=pathlib.Path, action="append", default=[],
                        help="file of the copy's fixtures, added to the run's netlist without the macro")
    parser.add_argument("settings", nargs="+", help="VARIABLE=FIGURE, a control variable set from a figure of the run")
    arguments = parser.parse_args(argv)

    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        run_deck = (folder / "run.sp").read_text()
        run_log = (folder / "run.log").read_text()
        control = [line for path in arguments.control for line in control_lines(path.read_text())]
        fixtures = [line for path in arguments.netlist for line in fixture_lines(path.read_text())]
        settings = settings_from(arguments.settings, figures(run_log))
        (folder / "copy.sp").write_text(copy_deck(run_deck, control, settings, fixtures))
    except (KeyError, OSError, CopyError) as error:
        print(f"slave copy: {error}", file=sys.stderr)
        return 1

    # copy run
    done = subprocess.run(["ngspice", "-b", "copy.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "copy.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0 or problems:
        print(f"slave copy: ngspice failed in {folder}/copy.log: {problems[:1]}", file=sys.stderr)
        return 1

    try:
        values = figures(done.stdout)
    except CopyError as error:
        print(f"slave copy: {error}", file=sys.stderr)
        return 1
    if not values:
        print("slave copy: the copy run printed no figure", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
