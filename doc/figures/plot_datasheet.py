import argparse
import collections
import csv
import math
import pathlib
import re
import sys

CURVES = ("response", "wake", "mismatch")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RESPONSE_COLUMNS = ("frequency", "gain_db")
WAKE_COLUMNS = ("time", "output", "en_v", "ready_v", "vtune_v")
MISMATCH_ROW = "mismatch_edge"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")

# rows of each bench
# The rows give each run folder its point, so a folder that gave no figure
# draws no curve.
BENCH_ROWS = {
    "lock": ("edge_tt", "edge", "ripple", "attenuation", "cold_start", "supply", "residual_error", "preset_error"),
    "wake": ("wake_edge", "wake_ready", "sleep_current", "wake_output_error"),
}
EDGE_ROWS = ("edge_tt", "edge")

# netlist of a run
# The netlist column of values.csv says schematic for every whole-macro bench,
# since the kit's logic cells between the d_cosim bridges have no layout. The
# cells.spice of each run folder says which leaves were extracted, in a
# comment line that heads each cell.
NETLISTS = ("layout", "configured", "schematic")
LEAVES = ("ota", "cap_c1", "cap_c2", "cap_c3")
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by ")

EDGE_DROP_DB = 0.5
EDGE_AGREEMENT = 0.001
EDGE_LOW_MHZ = 0.94
EDGE_HIGH_MHZ = 1.06
WAKE_BEFORE_S = 10e-6
WAKE_AFTER_S = 40e-6

SIZE_IN = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}

Value = collections.namedtuple("Value", "row where value unit netlist")
Run = collections.namedtuple("Run", "folder where netlist")


class PlotError(Exception):
    pass


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {word!r} is not finite")
    return value


def folder_name(where):
    """The run folder that signoff makes for a point such as 'tt temp=125'."""
    return re.sub(r"[^\w.+-]", "_", where)


def label(where):
    words = where.split()
    parts = [words[0]]
    index = 1
    while index < len(words):
        name, _, setting = words[index].partition("=")
        if words[index] == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 1
        elif name == "temp":
            parts.append(f"{setting} C")
        elif name == "vdd":
            parts.append(f"{setting} V")
        else:
            parts.append(words[index])
        index += 1
    return ", ".join(parts)


def colour(where):
    return COLOURS.get(where.split()[0])


def check_run(run):
    run = pathlib.Path(run)
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    return run


def read_values(run):
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing, so {run} is no finished run of signoff run or signoff sim")
    records = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise PlotError(f"{path}:1: header {header}, expected {','.join(VALUES_HEADER)}")
        for fields in reader:
            if not fields:
                continue
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(VALUES_HEADER) or not all(fields[:3]):
                raise PlotError(f"{where}: garbled line {','.join(fields)!r}")
            row, place, value, unit, netlist = fields
            if netlist not in NETLISTS:
                raise PlotError(f"{where}: unknown netlist {netlist!r}")
            records.append(Value(row, place, number(value, where), unit, netlist))
    return records


def read_table(path, columns):
    """Columns of a file that wrdata wrote with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path.parent} holds no {path.name}, so its bench run left no data for the curve")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    if header != list(columns):
        raise PlotError(f"{path}:1: columns {' '.join(header) or 'none'}, expected {' '.join(columns)}")
    table = {column: [] for column in columns}
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise PlotError(f"{path}:{line_number}: garbled line of {len(words)} fields, expected {len(columns)}")
        for column, word in zip(columns, words):
            table[column].append(number(word, f"{path}:{line_number}"))
    scale = table[columns[0]]
    if len(scale) < 2:
        raise PlotError(f"{path} holds fewer than two data lines")
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: {columns[0]} falls between lines")
    return table


def bench_runs(run, bench, values):
    """Each run folder of a bench, with its point from values.csv and what it simulated."""
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{run} holds no runs of the {bench} bench ({folder} is missing)")
    points = {}
    for record in values:
        if record.row in BENCH_ROWS[bench]:
            points.setdefault(folder_name(record.where), record.where)
    runs = []
    for path in sorted(path for path in folder.iterdir() if path.is_dir()):
        if path.name not in points:
            raise PlotError(f"values.csv holds no figure of the {bench} bench at {path.name}, so {path} gave none")
        runs.append(Run(path, points[path.name], simulated(path)))
    if not runs:
        raise PlotError(f"{folder} holds no run folder")

    # corners in the order of values.csv, which is the configuration's
    order = list(points)
    return sorted(runs, key=lambda one: order.index(folder_name(one.where)))


def simulated(folder):
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{folder} holds no cells.spice, so what it simulated is unknown")
    extracted = set(EXTRACTED.findall(path.read_text(errors="replace")))
    found = [leaf for leaf in LEAVES if leaf in extracted]
    if len(found) == len(LEAVES):
        return "OTA and capacitor arrays extracted"
    if not found:
        return "schematic"
    return f"schematic with {' '.join(found)} extracted"


def edge_hz(frequency, gain):
    """Highest frequency whose gain is within 0.5 dB of the gain at the lowest frequency."""
    threshold = gain[0] - EDGE_DROP_DB
    for index in range(len(gain) - 1, 0, -1):
        if gain[index - 1] >= threshold > gain[index]:
            low, high = frequency[index - 1], frequency[index]
            return low + (threshold - gain[index - 1]) * (high - low) / (gain[index] - gain[index - 1])
    raise PlotError(f"the gain never falls {EDGE_DROP_DB} dB below its value at {frequency[0]:g} Hz")


def read_response(run, values):
    curves = []
    for one in bench_runs(run, "lock", values):
        path = one.folder / "response.txt"
        table = read_table(path, RESPONSE_COLUMNS)
        frequency, gain = table["frequency"], table["gain_db"]
        if frequency[0] > 1e5 or frequency[-1] < 1e7:
            raise PlotError(f"{path} spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of 100 kHz to 10 MHz")
        try:
            edge = edge_hz(frequency, gain)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None

        # edge against the printed figure
        # A response read from another column or another run would miss it.
        printed = [record.value for record in values if record.row in EDGE_ROWS and record.where == one.where]
        for figure in printed:
            if abs(edge / 1e6 - figure) > EDGE_AGREEMENT * figure:
                raise PlotError(f"{path}: the response falls 0.5 dB at {edge / 1e6:.4f} MHz, "
                                f"and values.csv prints an edge of {figure:.4f} MHz at {one.where}")
        curves.append({"where": one.where, "netlist": one.netlist, "frequency": frequency, "gain_db": gain, "edge_hz": edge})
    return curves


def rising_crossings(time, signal, level):
    found = []
    for index in range(1, len(signal)):
        if signal[index - 1] < level <= signal[index]:
            step = signal[index] - signal[index - 1]
            found.append(time[index - 1] + (level - signal[index - 1]) * (time[index] - time[index - 1]) / step)
    return found


def wake_time(table, path):
    """The last rise of EN, after the cold start's, through half its high level."""
    level = max(table["en_v"]) / 2
    rises = rising_crossings(table["time"], table["en_v"], level)
    if len(rises) < 2:
        raise PlotError(f"{path}: EN rises {len(rises)} time(s), and a wake needs a cold start before it")
    if rises[-1] >= table["time"][-1]:
        raise PlotError(f"{path}: the transient ends as EN rises")
    return rises[-1]


def read_wake(run, values):
    curves = []
    for one in bench_runs(run, "wake", values):
        path = one.folder / "wake.txt"
        table = read_table(path, WAKE_COLUMNS)
        wake = wake_time(table, path)
        window = [index for index, time in enumerate(table["time"]) if -WAKE_BEFORE_S <= time - wake <= WAKE_AFTER_S]
        curves.append({
            "where": one.where,
            "netlist": one.netlist,
            "wake_s": wake,
            "time_us": [(table["time"][index] - wake) * 1e6 for index in window],
            "output_mv": [table["output"][index] * 1e3 for index in window],
            "ready_v": [table["ready_v"][index] for index in window],
        })
    return curves


def mismatch_samples(values):
    """The quadrature bench's samples of the edge in MHz, corner by corner."""
    samples, wheres = {}, []
    for record in values:
        if record.row != MISMATCH_ROW:
            continue
        match = SAMPLE.match(record.where)
        if not match:
            raise PlotError(f"values.csv: {MISMATCH_ROW} at '{record.where}' names no sample")
        if record.unit != "MHz":
            raise PlotError(f"values.csv: {MISMATCH_ROW} is in {record.unit!r}, expected MHz")
        corner, sample = match[1], int(match[2])
        if sample in samples.setdefault(corner, {}):
            raise PlotError(f"values.csv: {MISMATCH_ROW} has sample {sample} at {corner} twice")
        samples[corner][sample] = record.value
        wheres.append(record.where)
    if not samples:
        raise PlotError(f"values.csv holds no sample of {MISMATCH_ROW}, so the run has no mismatch samples of the quadrature bench")
    return {corner: [found[sample] for sample in sorted(found)] for corner, found in samples.items()}, wheres


def samples_netlist(run, wheres):
    folder = pathlib.Path(run) / "spec" / "quadrature"
    found = set()
    for where in wheres:
        path = folder / folder_name(where)
        if not path.is_dir():
            raise PlotError(f"values.csv holds {MISMATCH_ROW} at {where}, and {run} holds no run folder {path}")
        found.add(simulated(path))
    return source(found)


def model_edges(run, corners):
    """The Python model's mismatch samples of the slave edge in MHz, at the given corners."""
    folder = pathlib.Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise PlotError(f"{run} holds no runs of the model bench ({folder} is missing)")
    edges = {}
    for corner in corners:
        path = folder / corner / "model_edges.txt"
        if not path.parent.is_dir():
            raise PlotError(f"{run} holds no run of the model bench at {corner}")
        if not path.is_file():
            raise PlotError(f"{path.parent} holds no model_edges.txt, so the model bench wrote no mismatch samples there")
        found = []
        for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 1:
                raise PlotError(f"{path}:{line_number}: garbled line of {len(words)} fields, expected one edge in Hz")
            found.append(number(words[0], f"{path}:{line_number}") / 1e6)
        if len(found) < 2:
            raise PlotError(f"{path} holds fewer than two samples")
        edges[corner] = found
    return edges


def source(netlists):
    words = sorted(set(netlists))
    if len(words) > 1:
        raise PlotError(f"the curves come from several netlists: {', '.join(words)}")
    return words[0]


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing, which python3 -m pip install matplotlib installs") from None

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.0})
    return plt


def plain_numbers():
    import matplotlib.ticker

    return matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}")


def save(plt, figure, path):
    # no Software entry, so that the same data give the same file
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def draw_response(curves, path):
    plt = pyplot()
    figure, (whole, passband) = plt.subplots(1, 2, figsize=SIZE_IN, gridspec_kw={"width_ratios": [3, 2]})
    figure.suptitle(f"Locked response of the slave, {source(curve['netlist'] for curve in curves)}")
    for curve in curves:
        megahertz = [frequency / 1e6 for frequency in curve["frequency"]]
        text = f"{label(curve['where'])}, edge {curve['edge_hz'] / 1e6:.3f} MHz"
        whole.plot(megahertz, curve["gain_db"], color=colour(curve["where"]), label=text)
        passband.plot(megahertz, curve["gain_db"], color=colour(curve["where"]))

    # whole span
    shown = [gain for curve in curves for frequency, gain in zip(curve["frequency"], curve["gain_db"]) if 1e5 <= frequency <= 1e7]
    whole.set_xscale("log")
    whole.set_xlim(0.1, 10)
    whole.xaxis.set_major_formatter(plain_numbers())
    whole.set_ylim(5 * math.floor(min(shown) / 5), 5 * math.ceil(max(shown) / 5) + 5)
    whole.set_xlabel("Frequency (MHz)")
    whole.set_ylabel("Gain (dB)")
    whole.grid(True, which="both", linewidth=0.3)
    whole.legend(loc="lower left")

    # passband and ripple
    # The lower bound sits 1.5 dB under the lowest gain at 1 kHz, so that the
    # ripple fills the panel while the skirt leaves it near the edge.
    inside = [gain for curve in curves for frequency, gain in zip(curve["frequency"], curve["gain_db"]) if 1e5 <= frequency <= 1.2e6]
    passband.set_xlim(0.1, 1.2)
    passband.set_ylim(min(curve["gain_db"][0] for curve in curves) - 1.5, max(inside) + 0.3)
    passband.set_xlabel("Frequency (MHz)")
    passband.set_ylabel("Gain (dB)")
    passband.set_title("Passband")
    passband.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(plt, figure, path)


def draw_wake(curves, path):
    plt = pyplot()
    figure, (output, ready) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    figure.suptitle(f"Wake from sleep, {source(curve['netlist'] for curve in curves)}")
    for curve in curves:
        output.plot(curve["time_us"], curve["output_mv"], color=colour(curve["where"]), label=label(curve["where"]))
        ready.plot(curve["time_us"], curve["ready_v"], color=colour(curve["where"]))
    output.set_ylabel("Differential output (mV)")
    output.grid(True, linewidth=0.3)
    output.legend(loc="best")
    ready.set_ylabel("READY (V)")
    ready.set_xlabel("Time from EN rising (us)")
    ready.set_xlim(-WAKE_BEFORE_S * 1e6, min(WAKE_AFTER_S * 1e6, max(curve["time_us"][-1] for curve in curves)))
    ready.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(plt, figure, path)


def draw_mismatch(samples, netlist, model, path):
    plt = pyplot()
    panels = [("Quadrature bench", samples)] + [("Python model", model)] * bool(model)
    figure, axes = plt.subplots(1, len(panels), figsize=SIZE_IN, sharex=True, squeeze=False)
    title = f"Slave edge over mismatch, {netlist}" + ", and Python model" * bool(model)
    figure.suptitle(title)

    # bins shared by both panels, 5 kHz wide, holding the limits
    every = [edge for panel in panels for edges in panel[1].values() for edge in edges]
    low = math.floor(min(every + [EDGE_LOW_MHZ]) / 0.005) * 0.005 - 0.01
    high = math.ceil(max(every + [EDGE_HIGH_MHZ]) / 0.005) * 0.005 + 0.01
    bins = [low + 0.005 * step for step in range(round((high - low) / 0.005) + 1)]

    for axis, (name, edges) in zip(axes[0], panels):
        for corner, found in edges.items():
            axis.hist(found, bins=bins, histtype="step", color=colour(corner), label=f"{corner}, {len(found)} samples")
        for limit in (EDGE_LOW_MHZ, EDGE_HIGH_MHZ):
            axis.axvline(limit, color="grey", linestyle="--", linewidth=0.8, label="limits" if limit == EDGE_LOW_MHZ else None)
        axis.set_title(name)
        axis.set_xlabel("Edge (MHz)")
        axis.set_ylabel("Samples")
        axis.legend(loc="best")
    figure.tight_layout()
    save(plt, figure, path)


def held(run, values):
    found = [name for name, bench in (("response", "lock"), ("wake", "wake")) if (run / "spec" / bench).is_dir()]
    return found + ["mismatch"] * any(record.row == MISMATCH_ROW for record in values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from the folder of a signoff run or signoff sim.")
    parser.add_argument("run", help="run folder, such as build/signoff/megaf or build/signoff/megaf.sim.lock")
    parser.add_argument("--out", required=True, help="folder for response.png, wake.png and mismatch.png")
    parser.add_argument("--curve", action="append", choices=CURVES,
                        help="draw this curve and fail where the run lacks its data; by default every curve whose bench the run holds")
    parser.add_argument("--model", help="run folder whose model bench gives the Python model's edges to mismatch.png; "
                                        "by default the run itself where it holds the model bench")
    arguments = parser.parse_args(argv)

    try:
        run = check_run(arguments.run)
        values = read_values(run)
        curves = list(arguments.curve or [])
        if not curves:
            curves = held(run, values)
            if not curves:
                raise PlotError(f"{run} holds no lock or wake bench and no mismatch samples")
            for name in CURVES:
                if name not in curves and not (name == "mismatch" and arguments.model):
                    print(f"{name}.png: not drawn, as {run} holds none of its data")
        if arguments.model and "mismatch" not in curves:
            curves.append("mismatch")

        # every curve read before any is drawn
        data = {}
        if "response" in curves:
            data["response"] = read_response(run, values)
        if "wake" in curves:
            data["wake"] = read_wake(run, values)
        if "mismatch" in curves:
            samples, wheres = mismatch_samples(values)
            netlist = samples_netlist(run, wheres)
            model_run = check_run(arguments.model) if arguments.model else run if (run / "spec" / "model").is_dir() else None
            model = model_edges(model_run, list(samples)) if model_run else {}
            data["mismatch"] = (samples, netlist, model, model_run)

        out = pathlib.Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        if "response" in data:
            draw_response(data["response"], out / "response.png")
            print(f"{out / 'response.png'}: lock bench at {', '.join(curve['where'] for curve in data['response'])}, from {run}")
        if "wake" in data:
            draw_wake(data["wake"], out / "wake.png")
            print(f"{out / 'wake.png'}: wake bench at {', '.join(curve['where'] for curve in data['wake'])}, from {run}")
        if "mismatch" in data:
            samples, netlist, model, model_run = data["mismatch"]
            draw_mismatch(samples, netlist, model, out / "mismatch.png")
            models = f", model from {model_run}" if model else ""
            print(f"{out / 'mismatch.png'}: {MISMATCH_ROW} at {', '.join(samples)}, from {run}{models}")
    except (OSError, PlotError) as error:
        print(f"plot datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
