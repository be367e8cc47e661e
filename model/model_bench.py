import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import block_runs  # noqa: E402
from block_runs import BlockRunError  # noqa: E402
from megaf_model import Macro, UnitTable, hd3_dbc, output_noise_uvrms, residual_error_pct  # noqa: E402
from mismatch import Sensitivity, array_sigma, device_sigmas, sample_edges  # noqa: E402

ROOT = block_runs.ROOT
SAMPLES = 200
SEED = 1
EDGE_LOW_HZ = 0.94e6
EDGE_HIGH_HZ = 1.06e6
HD3_INPUT_VOLTS = 0.075
HD3_HZ = 200e3
SLAVE_FREQUENCIES = np.logspace(3, math.log10(2e7), int(round(400 * math.log10(2e7 / 1e3))) + 1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockRunError(f"{name} is not set")
    return value


def capacitance_loads(rows, slave_wires, master_wires, scales=None):
    """Own admittance of each slave and master node, from the loads run and the wire estimates.

    A grounded capacitance on each side counts half, and the two sides' are
    averaged, so a node adds mutual + (ground p + ground n) / 4.
    """
    scales = scales or {}
    at_reference = int(np.argmin(np.abs(rows["frequency"] - 1e6)))

    def value(column):
        return rows[column][at_reference]

    def capacitor(name, mutual, ground_p=0.0, ground_n=0.0, wires=0.0):
        return mutual * scales.get(name, 1.0) + (ground_p + ground_n + wires) / 4

    slave_c = {
        1: capacitor("c1", value("c1_mutual"), value("c1_ground_p"), value("c1_ground_n"),
                     slave_wires.get("n1p", 0) + slave_wires.get("n1n", 0)),
        2: capacitor("c2", value("c2_mutual"), value("c2_ground_p"), value("c2_ground_n"),
                     slave_wires.get("n2p", 0) + slave_wires.get("n2n", 0)),
        3: capacitor("c3", value("c3_mutual"), value("c3_ground_p"), value("c3_ground_n"),
                     slave_wires.get("OUTP", 0) + slave_wires.get("OUTN", 0)) + value("load") / 2,
    }
    clamp_g = value("clamp_re")
    clamp_c = value("clamp_im") / (2 * math.pi * rows["frequency"][at_reference])
    master_c = {
        1: capacitor("cm1", value("cm1"), wires=master_wires.get("m1p", 0) + master_wires.get("m1n", 0)),
        2: capacitor("cm2", value("cm2"), wires=master_wires.get("OUTP", 0) + master_wires.get("OUTN", 0)),
    }
    pd_frequency = rows["frequency"]
    pd_load = rows["pd_re"] + 1j * rows["pd_im"]

    def slave_load(node):
        if node == 3:
            return lambda omega: clamp_g + 1j * omega * (slave_c[3] + clamp_c)
        return lambda omega: 1j * omega * slave_c[node]

    def detector(omega):
        frequency = np.asarray(omega) / (2 * math.pi)
        if np.any(frequency < pd_frequency[0] * 0.999) or np.any(frequency > pd_frequency[-1] * 1.001):
            raise BlockRunError("the master is asked for a frequency outside the loads run")
        return np.interp(frequency, pd_frequency, pd_load.real) + 1j * np.interp(frequency, pd_frequency, pd_load.imag)

    def master_load(node):
        if node == 2:
            return lambda omega: 1j * omega * master_c[2] + detector(omega)
        return lambda omega: 1j * omega * master_c[1]

    return {node: slave_load(node) for node in (1, 2, 3)}, {node: master_load(node) for node in (1, 2)}


def fit_cubic(sweep, span):
    """Odd polynomial fit of the unit's output current against its input, to the seventh power."""
    drive = sweep["drive"]
    current = sweep["current"]
    keep = np.abs(drive) <= span + 1e-9
    if np.count_nonzero(keep) < 8:
        raise BlockRunError("the distortion sweep has too few points")
    basis = np.stack([drive[keep] ** power for power in (1, 3, 5, 7)], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, current[keep], rcond=None)
    return coefficients[0], coefficients[1]


def sensitivities(values, devices):
    gm0 = values["gm"]
    level0 = values["level"]
    step_vth = block_runs.STEP_VTH
    step_beta = block_runs.STEP_BETA
    gm_vth = {}
    gm_beta = {}
    level_vth = {}
    level_beta = {}
    for name, *_ in devices:
        gm_vth[name] = (values[f"gm_{name}_delvto"] / gm0 - 1) / step_vth
        gm_beta[name] = (values[f"gm_{name}_factuo"] / gm0 - 1) / step_beta
        level_vth[name] = (values[f"level_{name}_delvto"] - level0) / step_vth
        level_beta[name] = (values[f"level_{name}_factuo"] - level0) / step_beta
    gm_input = (values["gm_input_level"] / gm0 - 1) / block_runs.STEP_LEVEL
    gm_output = (values["gm_output_level"] / gm0 - 1) / block_runs.STEP_LEVEL
    return Sensitivity(gm_vth, gm_beta, level_vth, level_beta, gm_input, gm_output)


def source_ohms(bench_text):
    for line in bench_text.splitlines():
        words = line.split()
        if words[:1] == ["rin_p"] and len(words) == 4 and words[3].endswith("k"):
            return float(words[3][:-1]) * 1e3
    raise BlockRunError("the quadrature bench has no rin_p source resistor in kOhm")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = block_runs.number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temperature = block_runs.number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    pdk_root = environment("PDK_ROOT")
    corner = environment("SIGNOFF_CORNER")

    netlist = pathlib.Path(netlist_path).read_text()
    master_text = (ROOT / "cells" / "master.spice").read_text()
    slave_text = (ROOT / "cells" / "slave.spice").read_text()
    bench_text = (ROOT / "benches" / "quadrature.sp").read_text()
    devices = block_runs.unit_devices(netlist)
    names = [device[0] for device in devices]
    coefficients = block_runs.kit_mismatch(pdk_root)
    runner = block_runs.Runner(folder, header, netlist_path, pdk_root)

    # transistor runs
    transistor = block_runs.transistor_quadrature(runner, bench_text)
    transistor_hd3 = block_runs.transistor_hd3(runner, (ROOT / "benches" / "hd3.sp").read_text())

    # node loads
    cm1_size = block_runs.instance_size(master_text, "xcm1a", "the master")
    cm2_size = block_runs.instance_size(master_text, "xcm2a", "the master")
    load_size = block_runs.instance_size(bench_text, "xload_p", "the quadrature bench")
    drive_volts, load_rows = block_runs.loads(runner, cm1_size, cm2_size, load_size)
    slave_wires = block_runs.wire_loads(slave_text, "slave")
    master_wires = block_runs.wire_loads(master_text, "master")

    # unit against Vtune
    points, columns = block_runs.unit_grid(runner, vdd)
    table = UnitTable(points, **columns)

    def build_macro(capacitor_scales=None):
        slave_loads, master_loads = capacitance_loads(load_rows, slave_wires, master_wires, capacitor_scales)
        return Macro(table, slave_loads, master_loads, SLAVE_FREQUENCIES)

    macro = build_macro()
    vtune = macro.quadrature()
    edge = macro.slave_edge(vtune)
    edge_transistor = transistor["transistor_edge_mhz"] * 1e6
    edge_slope = macro.slave_edge(vtune + 0.01)

    # unit at the model's Vtune
    values, sweep = block_runs.unit_point(runner, vtune, devices)
    gm_linear, g3 = fit_cubic(sweep, 0.1)
    noise = block_runs.unit_noise(runner, vtune, values["level"])
    held = block_runs.integrator(runner, vtune)

    # figures of the model
    residual, vtune_lock = residual_error_pct(macro, vtune, drive_volts, held["offset_v"], math.copysign(1, held["gain"]))
    distortion = hd3_dbc(macro, vtune, g3 / gm_linear * table.at(vtune).gm, HD3_INPUT_VOLTS, HD3_HZ)
    keep = noise["frequency"] <= 1e6 * 1.0001
    output_noise = output_noise_uvrms(macro, vtune, noise["frequency"][keep], noise["density"][keep],
                                      source_ohms(bench_text), temperature + 273.15)

    # mismatch yield
    sigmas = device_sigmas(devices, coefficients)
    area = coefficients[("cmim", "area")]
    cap_sigmas = {name: array_sigma(block_runs.cmim_units(netlist, "cap_" + name), area) for name in ("c1", "c2", "c3")}
    for name, size in (("cm1", cm1_size), ("cm2", cm2_size)):
        side = float(size[:-1]) * 1e-6
        cap_sigmas[name] = array_sigma([(side, side), (side, side)], area)
    sensitivity = sensitivities(values, devices)
    edges = sample_edges(build_macro, sensitivity, names, sigmas, cap_sigmas, SAMPLES, SEED)
    inside = np.count_nonzero((edges >= EDGE_LOW_HZ) & (edges <= EDGE_HIGH_HZ))
    np.savetxt(pathlib.Path(folder) / "model_edges.txt", edges, fmt="%.6e")

    figures = {
        "edge_error_pct": 100 * (edge / edge_transistor - 1),
        "edge_mhz": edge / 1e6,
        "vtune_v": vtune,
        "kt_per_v": (edge_slope / edge - 1) / 0.01,
        "transistor_edge_mhz": transistor["transistor_edge_mhz"],
        "transistor_vtune_v": transistor["transistor_vtune_v"],
        "yield_pct": 100 * inside / SAMPLES,
        "edge_sigma_pct": 100 * float(np.std(edges) / np.mean(edges)),
        "edge_lowest_mhz": float(np.min(edges)) / 1e6,
        "edge_highest_mhz": float(np.max(edges)) / 1e6,
        "residual_error_pct": residual,
        "vtune_lock_v": vtune_lock,
        "integrator_offset_uv": 1e6 * held["offset_v"],
        "hd3_dbc": distortion,
        "transistor_hd3_dbc": transistor_hd3,
        "noise_uvrms": output_noise,
        "transistor_noise_uvrms": transistor["transistor_noise_uvrms"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BlockRunError(f"{name} at {corner} is not finite")
        print(f"{name} = {value:.6g}")
    print(f"model mismatch at {corner}: each device's threshold and current factor drawn from the kit's "
          f"mismatch coefficients and its own size, each array from its units' area, {SAMPLES} samples "
          f"of seed {SEED}, since the command cannot draw the kit's mismatch through the header")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
