import math
import os
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^([a-z][a-z0-9_.]*) =(?: (.*))?$")


class MeasurementError(Exception):
    pass


def kit_start_up(folder):
    # The kit's models load as its own start-up file loads them, from the run's folder.
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "osdi" / "psp103.osdi").exists():
        raise MeasurementError(f"the kit's models are not installed under {kit}")
    lines = [f"setcs sourcepath = ( {kit / 'models'} )", f"osdi '{kit / 'osdi' / 'psp103.osdi'}'"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def control_lines(deck):
    lines = (BENCHES / deck).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasurementError(f"{deck}: expected one .control section")
    return lines[starts[0] + 1 : ends[0]]


def is_label(lines, index):
    # A label is a comment that opens a step, so it follows a blank line.
    return lines[index].startswith("* ") and index > 0 and not lines[index - 1].strip()


def split_groups(deck):
    lines = control_lines(deck)
    preamble = []
    groups = {}
    current = None
    for index, line in enumerate(lines):
        if is_label(lines, index):
            label = line[2:].strip()
            if label in groups:
                raise MeasurementError(f"{deck}: label '{label}' is not unique")
            current = groups[label] = []
        if current is None:
            preamble.append(line)
        else:
            current.append(line)
    for label, group in groups.items():
        while group and not group[-1].strip():
            group.pop()
    while preamble and not preamble[-1].strip():
        preamble.pop()
    return preamble, groups


def preamble(deck):
    return split_groups(deck)[0]


def group(deck, label, keep=None):
    groups = split_groups(deck)[1]
    if label not in groups:
        raise MeasurementError(f"{deck}: no group labelled '{label}'")
    lines = groups[label]
    if keep is not None:
        lines = [line for line in lines if keep(line)]
        if not lines:
            raise MeasurementError(f"{deck}: nothing kept from '{label}'")
    return lines


class Figures:
    def __init__(self, stdout, stderr, returncode):
        self.stdout = stdout
        self.stderr = stderr
        self.returncode = returncode
        self.printed = {}
        for line in stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.printed.setdefault(match.group(1), []).append((match.group(2) or "").strip())

    def __getitem__(self, name):
        texts = self.printed.get(name)
        if not texts:
            raise MeasurementError(f"{name} not printed\n{self.log()}")
        if len(texts) > 1:
            raise MeasurementError(f"{name} printed {len(texts)} times\n{self.log()}")
        try:
            value = float(texts[0])
        except ValueError:
            raise MeasurementError(f"{name} = '{texts[0]}' is not a number\n{self.log()}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {texts[0]} is not finite\n{self.log()}")
        return value

    def log(self):
        return f"stdout:\n{self.stdout[-2000:]}\nstderr:\n{self.stderr[:2000]}"


def run(cases, control, params=None, title="measurement test", keep=None):
    """Run a deck of case files and control lines, and return its figures.

    With keep, the run takes place in that folder, whose deck and log are
    left there as run.sp and run.log."""
    circuit = []
    for name, value in (params or {}).items():
        circuit.append(f".param {name} = {value}")
    for case in cases:
        circuit.extend((CASES / case).read_text().splitlines())
    text = "\n".join([title, *circuit, ".control", "set num_threads=1", *control, ".endc", ".end", ""])
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(keep or scratch)
        deck = folder / ("run.sp" if keep else "test.sp")
        deck.write_text(text)
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=120,
        )
        if keep:
            (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = Figures(result.stdout, result.stderr, result.returncode)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice returned {result.returncode}\n{figures.log()}")
    return figures
