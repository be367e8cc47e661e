import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import block_runs  # noqa: E402
from block_runs import BlockRunError  # noqa: E402
from ladder import chebyshev_g  # noqa: E402
from megaf_model import (DETECTOR_HARMONICS, Macro, Unit, UnitTable, edge_hz, hd3_dbc,  # noqa: E402
                         output_noise_uvrms, residual_error_pct)
from mismatch import Sensitivity, array_sigma, device_sigmas, unit_scales  # noqa: E402

G = 12.5e-6
REFERENCE_C = G / (2 * math.pi * 1e6)
FREQUENCIES = np.logspace(3, math.log10(2e7), 1722)


def ideal_table(tau=0.0, go=0.0):
    vtune = np.linspace(0.5, 1.5, 201)
    zero = np.zeros_like(vtune)
    return UnitTable(vtune, gm=G * vtune, tau=zero + tau, go=zero + go, cout=zero, cin=zero, cfb=zero)


def capacitive(value):
    return lambda omega: 1j * omega * value


def chebyshev_macro(table=None):
    g = chebyshev_g(3, 0.5)
    slave = {node: capacitive(g[node - 1] * REFERENCE_C) for node in (1, 2, 3)}
    master = {node: capacitive(REFERENCE_C) for node in (1, 2)}
    return Macro(table or ideal_table(), slave, master, FREQUENCIES)


# first-order sections

def test_master_sections_at_their_pole():
    macro = chebyshev_macro()
    gain = macro.master_gain(1.0, (1,))[0]
    assert abs(gain - (-0.5j)) < 1e-9


def test_master_sections_follow_one_over_one_plus_jx_squared():
    macro = chebyshev_macro()
    for harmonic in (1, 3, 9):
        x = harmonic / 1.5
        expected = 1 / (1 + 1j * x) ** 2
        assert abs(macro.master_gain(1.5, (harmonic,))[0] - expected) < 1e-9


def test_square_wave_null_lies_above_the_reference():
    macro = chebyshev_macro()
    assert macro.quadrature() == pytest.approx(1.02215, abs=2e-4)
    assert macro.quadrature(harmonics=DETECTOR_HARMONICS) == pytest.approx(1.0225, abs=2e-4)


def test_excess_delay_makes_the_master_slow():
    # Extra phase lag moves the null to a higher Gm, never a lower one.
    assert chebyshev_macro(ideal_table(tau=2e-9)).quadrature() > chebyshev_macro().quadrature() + 0.005


# Chebyshev ladder

def test_ladder_edge_is_the_design_edge():
    macro = chebyshev_macro()
    assert macro.slave_edge(1.0) == pytest.approx(1e6, rel=1e-3)
    assert macro.slave_edge(1.5) == pytest.approx(1.5e6, rel=1e-3)


def test_ladder_has_unit_gain_and_its_ripple():
    macro = chebyshev_macro()
    gain_db = 20 * np.log10(np.abs(macro.slave_gain(1.0)[:, 2]))
    assert gain_db[0] == pytest.approx(0.0, abs=1e-3)
    passband = FREQUENCIES <= 1e6
    assert gain_db[passband].max() - gain_db[passband].min() == pytest.approx(0.5, abs=0.01)


def test_output_loss_pulls_the_edge_down():
    lossy = chebyshev_macro(ideal_table(go=G / 40))
    assert lossy.slave_edge(1.0) < 0.95e6


# edge measure

def test_edge_of_a_first_order_lowpass():
    corner = 1e5
    gain = 1 / (1 + 1j * FREQUENCIES / corner)
    expected = corner * math.sqrt(10 ** 0.05 - 1)
    assert edge_hz(FREQUENCIES, gain) == pytest.approx(expected, rel=1e-3)


def test_edge_takes_the_last_fall():
    frequencies = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    gain = 10 ** (np.array([0.0, -1.0, 0.0, 0.0, -1.0, -2.0]) / 20)
    assert edge_hz(frequencies, gain) == pytest.approx(4.5)


def test_edge_without_a_fall_fails():
    with pytest.raises(ValueError):
        edge_hz(FREQUENCIES, np.ones(len(FREQUENCIES)))


# unit table

def test_table_refuses_a_point_outside():
    with pytest.raises(ValueError):
        ideal_table().at(1.6)


def test_table_refuses_a_missing_column():
    vtune = np.linspace(0.5, 1.0, 3)
    with pytest.raises(ValueError):
        UnitTable(vtune, gm=vtune, tau=vtune, go=vtune, cout=vtune, cin=vtune)


def test_table_refuses_a_garbled_column():
    vtune = np.linspace(0.5, 1.0, 3)
    garbled = np.array([1e-6, float("nan"), 1e-6])
    with pytest.raises(ValueError):
        UnitTable(vtune, gm=garbled, tau=vtune, go=vtune, cout=vtune, cin=vtune, cfb=vtune)


# distortion, noise and residual

def test_hd3_rises_with_the_square_of_the_input():
    macro = chebyshev_macro()
    small = hd3_dbc(macro, 1.0, -1e-4, 0.05, 200e3)
    large = hd3_dbc(macro, 1.0, -1e-4, 0.1, 200e3)
    assert large - small == pytest.approx(20 * math.log10(4), abs=0.01)


def transient_hd3(g3, amplitude, frequency):
    # Fourth-order Runge-Kutta on the ladder's node equations with cubic
    # units, written apart from the model's phasor method.
    from megaf_model import SLAVE_UNITS

    g = chebyshev_g(3, 0.5)
    capacitance = np.array(g) * REFERENCE_C
    omega = 2 * math.pi * frequency

    def slope(time, v):
        nodes = np.concatenate(([amplitude * math.cos(omega * time)], v))
        total = np.zeros(3)
        for name, node_in, sign_in, node_out, sign_out in SLAVE_UNITS:
            drive = sign_in * nodes[node_in]
            total[node_out - 1] += sign_out * (G * drive + g3 * drive ** 3)
        return total / capacitance

    period = 1 / frequency
    steps = 400
    step = period / steps
    v = np.zeros(3)
    output = []
    for index in range(12 * steps):
        time = index * step
        k1 = slope(time, v)
        k2 = slope(time + step / 2, v + step / 2 * k1)
        k3 = slope(time + step / 2, v + step / 2 * k2)
        k4 = slope(time + step, v + step * k3)
        v = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if index >= 8 * steps:
            output.append(v[2])
    samples = np.array(output)
    phase = 2 * math.pi * np.arange(len(samples)) / steps
    first = abs(np.sum(samples * np.exp(-1j * phase)))
    third = abs(np.sum(samples * np.exp(-3j * phase)))
    return 20 * math.log10(third / first)


def test_hd3_against_a_transient_of_the_ladder():
    macro = chebyshev_macro()
    g3 = -2e-5
    expected = transient_hd3(g3, 0.1, 400e3)
    assert hd3_dbc(macro, 1.0, g3, 0.1, 400e3) == pytest.approx(expected, abs=0.3)
    assert expected < -30


def test_noise_of_the_source_resistors_alone():
    macro = chebyshev_macro()
    frequencies = np.logspace(1, 6, 501)
    noise = output_noise_uvrms(macro, 1.0, frequencies, np.zeros(len(frequencies)), 1000.0, 300.0)
    gain = macro.slave_gain(1.0, frequencies)[:, 2]
    expected = 1e6 * math.sqrt(np.trapezoid(np.abs(gain) ** 2 * 8 * 1.380649e-23 * 300.0 * 1000.0, frequencies))
    assert noise == pytest.approx(expected, rel=1e-6)
    white = 1e6 * math.sqrt(8 * 1.380649e-23 * 300.0 * 1000.0 * 1e6)
    assert 0.8 * white < noise < 1.1 * white


def test_unit_noise_adds_in_power():
    macro = chebyshev_macro()
    frequencies = np.logspace(1, 6, 201)
    single = output_noise_uvrms(macro, 1.0, frequencies, np.full(len(frequencies), 20e-9), 0.0, 300.0)
    double = output_noise_uvrms(macro, 1.0, frequencies, np.full(len(frequencies), 40e-9), 0.0, 300.0)
    assert double / single == pytest.approx(2.0, rel=1e-9)


def test_residual_follows_the_integrator_offset_sign():
    macro = chebyshev_macro()
    vtune = macro.quadrature()
    up, _ = residual_error_pct(macro, vtune, 0.1, 0.5e-3, -1)
    down, _ = residual_error_pct(macro, vtune, 0.1, -0.5e-3, -1)
    assert up > 0.5 and down < -0.5
    assert up == pytest.approx(-down, rel=0.1)
    flipped, _ = residual_error_pct(macro, vtune, 0.1, 0.5e-3, 1)
    assert flipped == pytest.approx(down, rel=1e-3)


# mismatch

def test_device_sigma_from_the_kit_law():
    coefficients = {("nmos", "delvto"): 0.0039, ("nmos", "factuo"): 0.005, ("nmos", "dw"): 0.0, ("nmos", "dl"): 0.0}
    sigmas = device_sigmas([("xmr", "nmos", 2e-6, 8e-6, 1.0)], coefficients)
    assert sigmas["xmr"][0] == pytest.approx(0.0039 / 4)
    assert sigmas["xmr"][1] == pytest.approx(0.005 / 4)


def test_array_sigma_averages_its_units():
    side = 20e-6
    assert array_sigma([(side, side)] * 4, 0.01) == pytest.approx(0.01 / 20 / 2)


def test_array_units_are_the_floating_ones():
    netlist = (ROOT / "cells" / "cap_c2.spice").read_text()
    units = block_runs.cmim_units(netlist, "cap_c2")
    assert len(units) == 4 and len(set(units)) == 1


def test_node_level_is_the_mean_of_its_drivers():
    names = ["xmt1"]
    sensitivity = Sensitivity({"xmt1": 0.0}, {"xmt1": 0.0}, {"xmt1": 1.0}, {"xmt1": 0.0}, -2.0, 0.0)
    wiring = (("one", 0, 1, 1, 1), ("two", 0, 1, 1, 1), ("reader", 1, 1, 2, 1))
    vth = np.array([[0.004], [0.0], [0.0]])
    scales = unit_scales(wiring, 2, sensitivity, names, vth, np.zeros((3, 1)))
    assert scales[0] == pytest.approx(1.0) and scales[1] == pytest.approx(1.0)
    assert scales[2] == pytest.approx(1 - 2.0 * 0.002)
    swapped = unit_scales(wiring, 2, sensitivity, names, vth[[1, 0, 2]], np.zeros((3, 1)))
    assert swapped[2] == pytest.approx(scales[2])


def test_kit_coefficients_are_read():
    coefficients = block_runs.kit_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert coefficients[("nmos", "delvto")] == pytest.approx(0.0039)
    assert coefficients[("pmos", "delvto")] == pytest.approx(0.0022)
    assert coefficients[("cmim", "area")] == pytest.approx(0.01)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(OSError):
        block_runs.kit_mismatch(tmp_path)


# block results

def write_grid(path, rows):
    path.write_text(" frequency y21_re y21_im y11_re y11_im y22_re y22_im y12_re y12_im\n"
                    + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def grid_rows():
    rows = []
    for frequency in (1e4, 1e6):
        omega = 2 * math.pi * frequency
        y21 = 12.5e-6 * np.exp(-1j * omega * 1e-9)
        rows.append([frequency, y21.real, y21.imag, 0.0, omega * 20e-15, 0.2e-6, omega * 30e-15, 0.0, -omega * 1e-15])
    return rows


class FolderRunner(block_runs.Runner):
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)


def test_unit_fit_reads_a_known_unit(tmp_path):
    write_grid(tmp_path / "grid.txt", grid_rows())
    rows = FolderRunner(tmp_path).table("grid.txt", block_runs.ADMITTANCE_COLUMNS)
    unit = block_runs.fit_unit(rows)
    assert unit["gm"] == pytest.approx(12.5e-6, rel=1e-6)
    assert unit["tau"] == pytest.approx(1e-9, rel=1e-3)
    assert unit["go"] == pytest.approx(0.2e-6)
    assert unit["cin"] == pytest.approx(20e-15)
    assert unit["cout"] == pytest.approx(30e-15)
    assert unit["cfb"] == pytest.approx(1e-15)


def test_unit_fit_refuses_a_negative_gm(tmp_path):
    rows = grid_rows()
    for row in rows:
        row[1] = -row[1]
        row[2] = -row[2]
    write_grid(tmp_path / "grid.txt", rows)
    with pytest.raises(BlockRunError):
        block_runs.fit_unit(FolderRunner(tmp_path).table("grid.txt", block_runs.ADMITTANCE_COLUMNS))


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(BlockRunError):
        FolderRunner(tmp_path).table("grid.txt", block_runs.ADMITTANCE_COLUMNS)


def test_garbled_block_result_fails(tmp_path):
    write_grid(tmp_path / "grid.txt", grid_rows())
    text = (tmp_path / "grid.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(text[:2] + [" ".join(text[2].split()[:-1])]) + "\n")
    with pytest.raises(BlockRunError):
        FolderRunner(tmp_path).table("short.txt", block_runs.ADMITTANCE_COLUMNS)
    (tmp_path / "word.txt").write_text("\n".join(text[:2] + [text[2].replace(text[2].split()[3], "nan")]) + "\n")
    with pytest.raises(BlockRunError):
        FolderRunner(tmp_path).table("word.txt", block_runs.ADMITTANCE_COLUMNS)


def test_printed_figures_are_read_once():
    assert block_runs.figures("gm = 1.2e-05\nlevel = 3e-4\n", ["gm", "level"], "run") == {"gm": 1.2e-5, "level": 3e-4}
    with pytest.raises(BlockRunError):
        block_runs.figures("gm = 1.2e-05\n", ["gm", "level"], "run")
    with pytest.raises(BlockRunError):
        block_runs.figures("gm = 1.2e-05\ngm = 1.3e-05\n", ["gm"], "run")
    with pytest.raises(BlockRunError):
        block_runs.figures("gm = garbled\n", ["gm"], "run")


def test_unit_devices_read_from_the_netlist():
    devices = block_runs.unit_devices((ROOT / "cells" / "ota.spice").read_text())
    sizes = {name: (kind, width, length) for name, kind, width, length, _ in devices}
    assert sizes["xmr"] == ("nmos", pytest.approx(2e-6), pytest.approx(8e-6))
    assert sizes["xmpf1"][0] == "pmos"
    assert len(devices) == 23


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_bench_body_keeps_the_circuit_and_control():
    text = "title\n.include ../cells/ota.spice\nvvdd VDD 0 1.2\n.control\nop\n.endc\n.end\n"
    body = block_runs.bench_body(text)
    assert body.splitlines() == ["vvdd VDD 0 1.2", ".control", "op", ".endc"]
    with pytest.raises(BlockRunError):
        block_runs.bench_body("title\nvvdd VDD 0 1.2\n.end\n")
