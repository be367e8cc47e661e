import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
UPPER_CELLS = ("master", "slave", "pd", "integrator", "clamp", "bias")
OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12"
STEP_VTH = 1e-3
STEP_BETA = 0.01
STEP_LEVEL = 1e-3
GRID_STEP = 0.02
GRID_LOW = 0.40
GRID_TOP_MARGIN = 0.06
SWEEP_VOLTS = 0.2
SWEEP_STEP = 0.01
RUN_LIMIT_S = 1800

DEVICE = re.compile(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b(w|l|ng|m)\s*=\s*([0-9.eE+-]+)(u|n|p)?", re.IGNORECASE)
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, None: 1.0, "": 1.0}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class BlockRunError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BlockRunError(f"{what}: not a number: {text!r}")
    if not math.isfinite(value):
        raise BlockRunError(f"{what}: not finite: {text!r}")
    return value


def subcircuit(netlist_text, name):
    """Lines of one subcircuit of a netlist, without its .subckt and .ends lines."""
    lines = netlist_text.splitlines()
    inside = False
    body = []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[:1] and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise BlockRunError(f"no subcircuit {name} in the netlist")


def unit_devices(netlist_text):
    """The unit OTA's MOS devices as (name, kind, width, length, multiplier)."""
    devices = []
    for line in subcircuit(netlist_text, "ota"):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        name, kind, rest = match.groups()
        sizes = {key.lower(): float(value) * SCALE[unit.lower() if unit else None]
                 for key, value, unit in SIZE.findall(rest)}
        if "w" not in sizes or "l" not in sizes:
            raise BlockRunError(f"device {name} of the unit OTA has no w or l")
        devices.append((name.lower(), kind.lower(), sizes["w"], sizes["l"], sizes.get("m", 1.0)))
    if not devices:
        raise BlockRunError("the unit OTA has no sg13_lv MOS devices")
    return devices


def cmim_units(netlist_text, name):
    """Floating cap_cmim units of an array as (width, length), those between P and N.

    Dummies and grounded units have a plate on VSS. A grounded unit's
    capacitance reaches the model through the plates' ground terms of the
    loads run, which the mismatch scale does not touch.
    """
    units = []
    for line in subcircuit(netlist_text, name):
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        if "VSS" in words[1:3]:
            continue
        sizes = {key.lower(): float(value) * SCALE[unit.lower() if unit else None]
                 for key, value, unit in SIZE.findall(line)}
        units.append((sizes["w"], sizes["l"]))
    if not units:
        raise BlockRunError(f"the array {name} has no active cap_cmim unit")
    return units


def instance_size(cell_text, instance, what):
    """The w of a cap_cmim instance of a cell, as the deck text gives it."""
    for line in cell_text.splitlines():
        words = line.split()
        if words[:1] == [instance]:
            match = re.search(r"\bw=([0-9.]+u)", line)
            if match:
                return match.group(1)
    raise BlockRunError(f"no cap_cmim instance {instance} with a width in {what}")


def wire_loads(cell_text, cell):
    """Estimated wire capacitance to VSS on each net of a cell, in farads."""
    loads = {}
    for line in cell_text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw") and words[2] == "VSS":
            value = re.fullmatch(r"([0-9.]+)f", words[3])
            if not value:
                raise BlockRunError(f"{cell}: unreadable wire load {line!r}")
            loads[words[1]] = loads.get(words[1], 0.0) + float(value.group(1)) * 1e-15
    return loads


def kit_mismatch(pdk_root):
    """The kit's one-sigma mismatch coefficients of sg13_lv MOS and cap_cmim."""
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    mos = (models / "sg13g2_moslv_mismatch.lib").read_text()
    values = {}
    for kind in ("nmos", "pmos"):
        for field in ("delvto", "factuo", "dw", "dl"):
            key = f"sg13g2_lv_{kind}_{field}_mm"
            match = re.search(rf"\.param\s+{key}\s*=\s*([0-9.eE+-]+)", mos)
            if not match:
                raise BlockRunError(f"the kit's MOS mismatch library has no {key}")
            values[(kind, field)] = float(match.group(1))
    cap = (models / "capacitors_mod_mismatch.lib").read_text()
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", cap)
    if not match:
        raise BlockRunError("the kit's capacitor mismatch library has no cap_carea_mm")
    values[("cmim", "area")] = float(match.group(1))
    return values


def bench_body(bench_text):
    """A bench deck without its title, its includes and its .end line."""
    kept = []
    for line in bench_text.splitlines()[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include") or lowered == ".end":
            continue
        kept.append(line)
    if not any(line.strip().lower().startswith(".control") for line in kept):
        raise BlockRunError("the bench deck has no control block")
    return "\n".join(kept)


class Runner:
    """Writes the block decks in one folder and runs each in its own ngspice."""

    def __init__(self, folder, header, netlist, pdk_root, ngspice="ngspice"):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.pdk_root = pdk_root
        self.ngspice = ngspice
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockRunError(f"missing file {path}")
        init = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not init.is_file():
            raise BlockRunError(f"missing kit start-up file {init}")
        shutil.copyfile(init, self.folder / ".spiceinit")
        with open(self.folder / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")

    def deck(self, name, body, control):
        stdcells = pathlib.Path(self.pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        includes = [f".include {self.header}", f".include {self.netlist}"]
        includes += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in UPPER_CELLS]
        includes.append(f".include {stdcells}")
        control_lines = [] if control is None else [".control", "set num_threads=1", control, ".endc"]
        text = "\n".join([f"MEGAF model block run {name}", *includes, OPTIONS, body, *control_lines, ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, name, body, control=None):
        path = self.deck(name, body, control)
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(self.pdk_root), OMP_NUM_THREADS="1")
        with open(log, "w") as handle:
            try:
                result = subprocess.run([self.ngspice, "-b", path.name], cwd=self.folder, stdout=handle,
                                        stderr=subprocess.STDOUT, env=environment, timeout=RUN_LIMIT_S)
            except subprocess.TimeoutExpired:
                raise BlockRunError(f"block run {name} ran past {RUN_LIMIT_S} s, see {log}")
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BlockRunError(f"block run {name} exited with {result.returncode}, see {log}")
        for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small", "doAnalyses"):
            if marker in text:
                raise BlockRunError(f"block run {name} reports '{marker}', see {log}")
        return text

    def table(self, name, columns):
        """Rows of a file that wrdata wrote, with the columns named and checked."""
        path = self.folder / name
        if not path.is_file():
            raise BlockRunError(f"missing block result {path}")
        rows = []
        for line_number, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.split()
            if not words:
                continue
            if line_number == 1 and not re.match(r"^[-+0-9.]", words[0]):
                continue
            if len(words) != len(columns):
                raise BlockRunError(f"{path}:{line_number}: {len(words)} columns, expected {len(columns)}")
            rows.append([number(word, f"{path}:{line_number}") for word in words])
        if not rows:
            raise BlockRunError(f"block result {path} has no rows")
        return {column: np.array([row[index] for row in rows]) for index, column in enumerate(columns)}


def figures(text, names, what):
    """Values printed as 'name = number' in a log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockRunError(f"{what}: {match.group(1)} printed twice")
            found[match.group(1)] = number(match.group(2), f"{what}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"{what}: no value printed for {', '.join(missing)}")
    return found


def level_sources():
    return ("vin_inp", "vin_inn", "vin_outp", "vin_outn", "vout_inp", "vout_inn", "vout_outp", "vout_outn",
            "vlevel", "vnoise_level")


def align_levels(text_name):
    return "\n".join(f"alter {source} dc = $&{text_name}" for source in level_sources())


def admittance_lets():
    return "\n".join([
        "let y21 = (vin_outp#branch - vin_outn#branch) / 2",
        "let y11 = -(vin_inp#branch - vin_inn#branch) / 2",
        "let y22 = -(vout_outp#branch - vout_outn#branch) / 2",
        "let y12 = -(vout_inp#branch - vout_inn#branch) / 2",
        "let y21_re = real(y21)", "let y21_im = imag(y21)",
        "let y11_re = real(y11)", "let y11_im = imag(y11)",
        "let y22_re = real(y22)", "let y22_im = imag(y22)",
        "let y12_re = real(y12)", "let y12_im = imag(y12)",
    ])


ADMITTANCE_COLUMNS = ("frequency", "y21_re", "y21_im", "y11_re", "y11_im", "y22_re", "y22_im", "y12_re", "y12_im")


def grid_points(vdd):
    top = vdd - GRID_TOP_MARGIN
    count = int(math.floor((top - GRID_LOW) / GRID_STEP + 1e-9)) + 1
    return [round(GRID_LOW + GRID_STEP * index, 6) for index in range(count)]


def unit_grid(runner, vdd):
    """Unit parameters at each Vtune of the grid, from AC at 10 kHz and 1 MHz."""
    body = (DECKS / "unit.sp").read_text().split("\n", 1)[1]
    steps = ["set wr_singlescale", "set wr_vecnames"]
    points = grid_points(vdd)
    for index, vtune in enumerate(points):
        steps += [
            f"alter vtune dc = {vtune}",
            "op",
            "let level = (v(selfp) + v(selfn)) / 2 - v(vcm)",
            "set level_text = \"$&level\"",
            "setplot const",
            "let level_value = $level_text",
            align_levels("level_value"),
            "ac dec 2 1e4 1e6",
            admittance_lets(),
            f"wrdata grid_{index}.txt {' '.join(ADMITTANCE_COLUMNS[1:])}",
            "destroy all",
        ]
    runner.run("unit_grid", body, "\n".join(steps))
    columns = {field: [] for field in ("gm", "tau", "go", "cout", "cin", "cfb")}
    for index in range(len(points)):
        for field, value in fit_unit(runner.table(f"grid_{index}.txt", ADMITTANCE_COLUMNS)).items():
            columns[field].append(value)
    return points, columns


def fit_unit(rows):
    """Gm, excess delay, output conductance and the three capacitances of one AC run.

    Gm and the output conductance come from the lowest frequency, the delay
    and the capacitances from the highest, which is the reference.
    """
    frequencies = rows["frequency"]
    low = int(np.argmin(frequencies))
    high = int(np.argmax(frequencies))
    if not frequencies[high] > 10 * frequencies[low]:
        raise BlockRunError("the unit's AC run needs two frequencies a decade apart")
    omega = 2 * math.pi * frequencies[high]
    gm = rows["y21_re"][low]
    if not gm > 0:
        raise BlockRunError(f"the unit's Gm is {gm:.4g} S, not above 0")
    phase = math.atan2(rows["y21_im"][high], rows["y21_re"][high])
    return {
        "gm": gm,
        "tau": -phase / omega,
        "go": rows["y22_re"][low],
        "cout": rows["y22_im"][high] / omega,
        "cin": rows["y11_im"][high] / omega,
        "cfb": -rows["y12_im"][high] / omega,
    }


def loads(runner, cm1_size, cm2_size, load_size):
    """Node loads at the reference and its odd harmonics to the 49th."""
    body = (DECKS / "loads.sp").read_text().split("\n", 1)[1]
    body = body.replace("@cm1_size@", cm1_size).replace("@cm2_size@", cm2_size).replace("@load_size@", load_size)
    control = "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        "op",
        "let drive_volts = v(vdrp) - v(vdrn)",
        "echo \"drive_volts = $&drive_volts\"",
        "ac lin 49 1e6 49e6",
        "let omega = 2 * pi * frequency",
        *[f"let c{k}_mutual = real(imag(vc{k}_nsense#branch) / omega)" for k in (1, 2, 3)],
        *[f"let c{k}_ground_p = real(-imag(vc{k}_pdrive#branch) / omega - c{k}_mutual)" for k in (1, 2, 3)],
        *[f"let c{k}_ground_n = real(-imag(vc{k}_ndrive#branch) / omega - real(imag(vc{k}_psense#branch) / omega))" for k in (1, 2, 3)],
        "let cm1 = real(imag(vcm1_sense#branch) / omega)",
        "let cm2 = real(imag(vcm2_sense#branch) / omega)",
        "let load = real(-imag(vload_drive#branch) / omega)",
        "let clamp_re = real(-(vclamp_p#branch - vclamp_n#branch) / 2)",
        "let clamp_im = imag(-(vclamp_p#branch - vclamp_n#branch) / 2)",
        "let pd_re = real(-(vpd_p#branch - vpd_n#branch) / 2)",
        "let pd_im = imag(-(vpd_p#branch - vpd_n#branch) / 2)",
        "wrdata loads.txt " + " ".join(LOAD_COLUMNS[1:]),
    ])
    text = runner.run("loads", body, control)
    drive = figures(text, ["drive_volts"], "loads")["drive_volts"]
    rows = runner.table("loads.txt", LOAD_COLUMNS)
    return drive, rows


LOAD_COLUMNS = ("frequency", "c1_mutual", "c2_mutual", "c3_mutual", "c1_ground_p", "c2_ground_p", "c3_ground_p",
                "c1_ground_n", "c2_ground_n", "c3_ground_n", "cm1", "cm2", "load", "clamp_re", "clamp_im",
                "pd_re", "pd_im")


def unit_point(runner, vtune, devices):
    """Mismatch and common-mode sensitivity, the cubic term and the level at one Vtune."""
    body = (DECKS / "unit.sp").read_text().split("\n", 1)[1]
    steps = [
        "set wr_singlescale", "set wr_vecnames",
        f"alter vtune dc = {vtune}",
        "op",
        "let level = (v(selfp) + v(selfn)) / 2 - v(vcm)",
        "echo \"level = $&level\"",
        "set level_text = \"$&level\"",
        "setplot const",
        "let level_value = $level_text",
        align_levels("level_value"),
        "ac lin 1 1e4 1e4",
        "let gm = real((vin_outp#branch - vin_outn#branch) / 2)",
        "echo \"gm = $&gm\"",
        "destroy all",
    ]
    names = ["level", "gm"]
    for name, kind, width, length, multiplier in devices:
        for parameter, step, rest in (("delvto", STEP_VTH, 0), ("factuo", 1 + STEP_BETA, 1)):
            label = f"{name}_{parameter}"
            paths = [f"@n.{instance}.{name}.nsg13_lv_{kind}[{parameter}]" for instance in ("xin", "xself")]
            steps += [f"alter {path} = {step}" for path in paths]
            steps += [
                "op",
                "let shifted = (v(selfp) + v(selfn)) / 2 - v(vcm)",
                f"echo \"level_{label} = $&shifted\"",
                "ac lin 1 1e4 1e4",
                "let gm_shift = real((vin_outp#branch - vin_outn#branch) / 2)",
                f"echo \"gm_{label} = $&gm_shift\"",
                "destroy all",
            ]
            steps += [f"alter {path} = {rest}" for path in paths]
            names += [f"level_{label}", f"gm_{label}"]
    for side, sources in (("input", ("vin_inp", "vin_inn")), ("output", ("vin_outp", "vin_outn"))):
        steps += ["setplot const", f"let level_step = level_value + {STEP_LEVEL}"]
        steps += [f"alter {source} dc = $&level_step" for source in sources]
        steps += [
            "ac lin 1 1e4 1e4",
            "let gm_level = real((vin_outp#branch - vin_outn#branch) / 2)",
            f"echo \"gm_{side}_level = $&gm_level\"",
            "destroy all", "setplot const",
        ]
        steps += [f"alter {source} dc = $&level_value" for source in sources]
        names.append(f"gm_{side}_level")
    steps += [
        f"dc vsweep {-SWEEP_VOLTS} {SWEEP_VOLTS} {SWEEP_STEP}",
        "let current = (vsweep_outp#branch - vsweep_outn#branch) / 2",
        "let drive = v(sweep_inp) - v(sweep_inn)",
        "wrdata sweep.txt drive current",
    ]
    text = runner.run("unit_point", body, "\n".join(steps))
    values = figures(text, names, "unit_point")
    sweep = runner.table("sweep.txt", ("source", "drive", "current"))
    return values, sweep


def unit_noise(runner, vtune, level):
    """Input-referred differential noise density of one unit, 10 Hz to 10 MHz."""
    body = (DECKS / "unit.sp").read_text().split("\n", 1)[1]
    control = "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        f"alter vtune dc = {vtune}",
        f"alter vnoise_level dc = {level}",
        "noise v(noise_outp, noise_outn) vnoise dec 10 10 1e7",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
    ])
    runner.run("unit_noise", body, control)
    return runner.table("noise.txt", ("frequency", "density"))


def integrator(runner, vtune):
    """The integrator's input offset and its DC gain with the gate line at vtune."""
    body = (DECKS / "integrator.sp").read_text().split("\n", 1)[1].replace("@vtune@", f"{vtune:.6f}")
    control = "\n".join([
        "op",
        "let offset_v = v(inp) - v(vcm)",
        "echo \"offset_v = $&offset_v\"",
        "ac lin 1 10m 10m",
        "let gain = real(v(gate))",
        "echo \"gain = $&gain\"",
    ])
    text = runner.run("integrator", body, control)
    return figures(text, ["offset_v", "gain"], "integrator")


def transistor_quadrature(runner, bench_text):
    """The quadrature bench's own deck: master bisected to the detector null, slave edge and noise."""
    text = runner.run("transistor_quadrature", bench_body(bench_text))
    found = figures(text, ["vtune_v", "edge_mhz", "noise_uvrms"], "transistor_quadrature")
    return {f"transistor_{name}": value for name, value in found.items()}


def transistor_hd3(runner, bench_text):
    """The hd3 bench's own deck with the input common mode at VCM, all as transistors."""
    text = runner.run("transistor_hd3", bench_body(bench_text))
    return figures(text, ["hd3_dbc"], "transistor_hd3")["hd3_dbc"]
