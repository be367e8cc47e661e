import math
import pathlib
import sys
import tempfile

import pytest

from bench_control import BENCHES, CASES, MeasurementError, group, preamble, run, split_groups

sys.path.insert(0, str(BENCHES))

import slave_copy  # noqa: E402

NODES = ["n1", "n2", "out", "m1", "mout"]
ENDS = ["low", "high"]
REFERENCE = 2 * math.pi * 1e6
SLOPE = 12.5e-3
CAPACITANCE = 1e-9


def chebyshev_attenuation_db(ratio, ripple_db=0.5):
    epsilon_squared = 10 ** (ripple_db / 10) - 1
    chebyshev = 4 * ratio**3 - 3 * ratio
    return 10 * math.log10(1 + epsilon_squared * chebyshev**2)


def detector(ratio, harmonics=999):
    total = 0.0
    for k in range(1, harmonics + 1, 2):
        total += (1 / (1 + 1j * k * ratio) ** 2).real / k**2
    return total


def detector_null():
    # ratio of the reference to w0 where the detector output is zero
    low, high = 0.5, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if detector(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossover_hz(gain, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        crossover = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (crossover / first) ** 2) * (1 + (crossover / second) ** 2))
        if magnitude > 1:
            low = crossover
        else:
            high = crossover
    return crossover


def phase_margin_deg(gain, first, second):
    crossover = crossover_hz(gain, first, second)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def whole_control(deck):
    preamble_lines, groups = split_groups(deck)
    lines = list(preamble_lines)
    for label in groups:
        lines += group(deck, label)
    return lines


# group extraction

def test_groups_run_to_the_next_label():
    lines = group("loop.sp", "Vtune sampled once a reference period")
    assert "* a response that never passes its final value has no overshoot" in lines
    assert any(line.strip() == 'echo "overshoot_pct = $&overshoot_pct"' for line in lines)
    lines = group("quadrature.sp", "quadrature by bisection")
    assert lines[-1] == 'echo "vtune_v = $&vtune_quadrature"'
    assert "* master sections at the reference" not in lines
    assert preamble("cmfb.sp") == ["set num_threads=1", "ac dec 50 1 1e10"]


def test_hd3_bisection_is_the_tested_one():
    label = "quadrature by bisection"
    assert group("hd3.sp", label) == group("quadrature.sp", label)


def test_unknown_label_raises():
    with pytest.raises(MeasurementError):
        group("lock.sp", "slave response")


# edge, ripple and attenuation

@pytest.mark.parametrize("edge_mhz", [1.0, 2.0])
def test_slave_response(edge_mhz):
    figures = run(["chebyshev_ladder.sp"], group("quadrature.sp", "slave response"), {"edge": f"{edge_mhz}meg"})
    assert figures["edge_mhz"] == pytest.approx(edge_mhz, rel=0.005)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["ripple_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["atten_5mhz_db"] == pytest.approx(chebyshev_attenuation_db(5 / edge_mhz), abs=0.3)


@pytest.mark.parametrize("vtune", [0.5, 1.0])
def test_locked_copy_response_and_tuning_slope(vtune):
    # The copy's edge is 1.00 MHz at 0.5 V and proportional to Vtune.
    control = [f'set vtune_text = "{vtune}"']
    control += group("copy_response.sp", "locked response of the copy") + group("copy_settling.sp", "tuning slope")
    figures = run(["tunable_ladder.sp", "locked_copy.sp"], control)
    assert figures["edge_mhz"] == pytest.approx(2 * vtune, rel=0.005)
    assert figures["ripple_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["atten_5mhz_db"] == pytest.approx(chebyshev_attenuation_db(5 / (2 * vtune)), abs=0.3)
    assert figures["kt_per_v"] == pytest.approx(1 / vtune, rel=0.01)


def test_flat_response_has_no_edge():
    figures = run(["resistive_divider.sp"], group("quadrature.sp", "slave response"))
    with pytest.raises(MeasurementError):
        figures["edge_mhz"]


def test_missing_output_has_no_edge():
    figures = run(["source_only.sp"], group("quadrature.sp", "slave response"))
    with pytest.raises(MeasurementError):
        figures["edge_mhz"]


# quadrature by bisection

def test_quadrature_bisection():
    control = group("quadrature.sp", "quadrature by bisection") + group("quadrature.sp", "master sections at the reference")
    figures = run(["tuned_master_cell.sp", "tuned_master.sp"], control, {"polarity": 1})
    expected = REFERENCE * CAPACITANCE / (SLOPE * detector_null())
    assert 0.3 < expected < 1.0
    assert figures["vtune_v"] == pytest.approx(expected, rel=0.005)
    ratio = REFERENCE * CAPACITANCE / (SLOPE * figures["vtune_v"])
    section_phase = -math.degrees(math.atan(ratio))
    assert figures["section1_phase_deg"] == pytest.approx(section_phase, abs=0.2)
    assert figures["section2_phase_deg"] == pytest.approx(section_phase, abs=0.2)
    assert figures["master_phase_deg"] == pytest.approx(2 * section_phase, abs=0.4)
    assert figures["section1_gain_db"] == pytest.approx(-10 * math.log10(1 + ratio**2), abs=0.05)


def test_inverted_master_runs_to_the_top():
    # A polarity of -1 inverts the second section, as swapped outputs would.
    # The bisection then moves away from the null on every step, and its first
    # step at 0.65 V is above the null, so it ends at the top of its interval.
    figures = run(["tuned_master_cell.sp", "tuned_master.sp"], group("quadrature.sp", "quadrature by bisection"), {"polarity": -1})
    expected = REFERENCE * CAPACITANCE / (SLOPE * detector_null())
    assert figures["vtune_v"] > 0.99
    assert figures["vtune_v"] != pytest.approx(expected, rel=0.005)


# third harmonic by correlation

def hd3_control():
    transient = group(
        "hd3.sp",
        "transient over five input periods after 10 us of settling",
        keep=lambda line: line.startswith("tran "),
    )
    return transient + group("hd3.sp", "third harmonic by correlation")


def lock_hd3_control():
    transient = [line for line in preamble("lock.sp") if line.startswith("tran ")]
    return transient + group("lock.sp", "third harmonic after lock")


HD3_CONTROLS = pytest.mark.parametrize("control", [hd3_control, lock_hd3_control], ids=["hd3", "lock"])


@HD3_CONTROLS
@pytest.mark.parametrize(
    "first, third_dbc, first_phase, third_phase, expected_dbc",
    [
        (0.075, -46, 0, 0, -46),
        (0.075, -30, 0, 0, -30),
        (0.075 * 10 ** (-46 / 20), 46, 0, 0, 46),
        (0.075, -46, 90, 270, -46),
        (0.075, -46, 40, 200, -46),
    ],
    ids=["46_dbc", "30_dbc", "swapped", "cosine_fundamental", "shifted_fundamental"],
)
def test_third_harmonic(control, first, third_dbc, first_phase, third_phase, expected_dbc):
    # The slave shifts the phase of the fundamental, and the figure must not depend on it.
    params = {
        "first": first,
        "third": first * 10 ** (third_dbc / 20),
        "first_phase": first_phase,
        "third_phase": third_phase,
    }
    figures = run(["harmonic_output.sp"], control(), params)
    assert figures["hd3_dbc"] == pytest.approx(expected_dbc, abs=0.2)
    assert figures["output_peak_mv"] == pytest.approx(first * 1e3, rel=0.002)


def test_third_harmonic_after_lock_leaves_the_start_out():
    # A window that opens before 169 us takes in the larger third harmonic of the start.
    params = {"first": 0.075, "third": 0.075 * 10 ** (-46 / 20), "first_phase": 0, "third_phase": 0}
    figures = run(["harmonic_settling.sp"], lock_hd3_control(), params)
    assert figures["hd3_dbc"] == pytest.approx(-46, abs=0.2)


@HD3_CONTROLS
def test_flat_output_has_no_third_harmonic(control):
    params = {"first": 0, "third": 0, "first_phase": 0, "third_phase": 0}
    figures = run(["harmonic_output.sp"], control(), params)
    with pytest.raises(MeasurementError):
        figures["hd3_dbc"]


@HD3_CONTROLS
def test_missing_output_has_no_third_harmonic(control):
    figures = run(["source_only.sp"], control())
    with pytest.raises(MeasurementError):
        figures["hd3_dbc"]


# common-mode loops in place

def loop_params(gains=None, **nodes):
    params = {}
    for node in NODES:
        for end in ENDS:
            params[f"gain_{node}_{end}"] = (gains or {}).get((node, end), 1e3)
        settings = {"first": 1e3, "second": 2e6, "conductance": 0.5}
        settings.update(nodes.get(node, {}))
        for name, value in settings.items():
            params[f"{name}_{node}"] = value
    return params


def loops_control():
    return preamble("cmfb.sp") + group("cmfb.sp", "common-mode loops in place")


def test_loop_gain_is_the_stage_over_both_admittances():
    # Single injection would read 66 dB and a second pole at 1 MHz, and the
    # current ratio alone 66 dB and no second pole.
    figures = run(["node_loops.sp"], loops_control(), loop_params())
    margin = phase_margin_deg(1e3, 1e3, 2e6)
    crossover_mhz = crossover_hz(1e3, 1e3, 2e6) / 1e6
    for node in NODES:
        for end in ENDS:
            assert figures[f"cm_loop_db_{node}_{end}"] == pytest.approx(60, abs=0.05)
            assert figures[f"pm_deg_{node}_{end}"] == pytest.approx(margin, abs=0.5)
            assert figures[f"crossover_mhz_{node}_{end}"] == pytest.approx(crossover_mhz, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize(
    "worst",
    [("n1", "low"), ("mout", "high"), ("n2", "high")],
    ids=["first_node_low_end", "last_node_high_end", "middle_node_high_end"],
)
def test_phase_margin_is_the_worst_node(worst):
    # The stage gains fall from node to node and end to end, so every margin
    # differs, and the one node raised to 4e3 has the least.
    gains = {}
    for index, node in enumerate(NODES):
        for offset, end in enumerate(ENDS):
            gains[(node, end)] = 1e3 * (1 - 0.05 * (2 * index + offset))
    gains[worst] = 4e3
    figures = run(["node_loops.sp"], loops_control(), loop_params(gains))
    margins = {key: phase_margin_deg(gain, 1e3, 2e6) for key, gain in gains.items()}
    for (node, end), margin in margins.items():
        assert figures[f"pm_deg_{node}_{end}"] == pytest.approx(margin, abs=0.5)
        assert figures[f"cm_loop_db_{node}_{end}"] == pytest.approx(20 * math.log10(gains[(node, end)]), abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margins[worst], abs=0.5)
    assert min(margins.values()) == margins[worst]


@pytest.mark.parametrize("voided", [("n1", "low"), ("mout", "high")], ids=["first", "last"])
def test_loop_without_crossover_voids_the_margin(voided):
    figures = run(["node_loops.sp"], loops_control(), loop_params({voided: 0.5}))
    node, end = voided
    assert figures["pm_deg_n2_low"] == pytest.approx(phase_margin_deg(1e3, 1e3, 2e6), abs=0.5)
    for name in (f"pm_deg_{node}_{end}", "pm_deg"):
        with pytest.raises(MeasurementError):
            figures[name]


def test_node_unstable_on_its_own_reads_its_margin():
    # A node conductance of -1 S leaves -0.5 S with the sense side, so the
    # loop gain starts from -180 deg, as n2's does in place.
    n2 = {"first": 15e6, "second": 1e6, "conductance": -1}
    figures = run(["node_loops.sp"], loops_control(), loop_params({("n2", "low"): 10, ("n2", "high"): 10}, n2=n2))
    frequencies = [10 ** (6 + index / 10000) for index in range(20001)]
    gains = [10 / ((1 + 1j * f / 15e6) * (-0.5 + 1j * f / 1e6)) for f in frequencies]
    crossing = next(index for index, gain in enumerate(gains) if abs(gain) < 1)
    phase = math.degrees(math.atan2(gains[crossing].imag, gains[crossing].real))
    margin = 180 + phase if phase < 0 else phase - 180
    assert 45 < margin < 60
    for end in ENDS:
        assert figures[f"pm_deg_n2_{end}"] == pytest.approx(margin, abs=0.5)
        assert figures[f"crossover_mhz_n2_{end}"] == pytest.approx(frequencies[crossing] / 1e6, rel=0.01)
        assert figures[f"cm_loop_db_n2_{end}"] == pytest.approx(20 * math.log10(20), abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("missing", ["vbreak_n2_n", "vsense_m1_n", "ibreak_out_p", "vtune_high"])
def test_missing_break_or_end_voids_the_margin(missing, tmp_path):
    lines = (CASES / "node_loops.sp").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(missing + " ")]
    assert len(kept) == len(lines) - 1
    case = tmp_path / "missing.sp"
    case.write_text("\n".join(kept) + "\n")
    figures = run([str(case)], loops_control(), loop_params())
    assert figures["pm_deg_n1_low"] == pytest.approx(phase_margin_deg(1e3, 1e3, 2e6), abs=0.5)
    with pytest.raises(MeasurementError):
        figures["pm_deg"]


def test_missing_loops_have_no_margin():
    figures = run(["source_only.sp"], loops_control())
    with pytest.raises(MeasurementError):
        figures["pm_deg"]


# Gm Rout at the window ends

WINDOW_ENDS = {"gm_low": "12.5u", "gm_high": "25u", "delay_low": "125n", "delay_high": "125n",
               "tau_low": "1p", "tau_high": "1p", "gout_low": "0.25u", "gout_high": "0.25u", "cout_low": "1p",
               "cout_high": "1p"}


def window_ends(**changes):
    params = dict(WINDOW_ENDS)
    params.update(changes)
    return params


def gm_rout_control():
    return preamble("cmfb.sp") + group("cmfb.sp", "Gm Rout at the window ends")


@pytest.mark.parametrize(
    "gm_low, gm_high, worst",
    [("12.5u", "25u", 50), ("25u", "12.5u", 50)],
    ids=["low_worse", "high_worse"],
)
def test_gm_rout_at_the_window_ends(gm_low, gm_high, worst):
    # The 125 ns delay turns G by 45 degrees at 1 MHz, and the 1 pF outputs
    # carry far more than the conductance, so a real part of G or a magnitude
    # of the admittance would move the figures.
    figures = run(["window_end_units.sp"], gm_rout_control(), window_ends(gm_low=gm_low, gm_high=gm_high))
    assert figures["gm_rout_low"] == pytest.approx(float(gm_low[:-1]) / 0.25, rel=0.001)
    assert figures["gm_rout_high"] == pytest.approx(float(gm_high[:-1]) / 0.25, rel=0.001)
    assert figures["gout_ns_low"] == pytest.approx(250, rel=0.001)
    assert figures["gout_ns_high"] == pytest.approx(250, rel=0.001)
    assert figures["gm_rout"] == pytest.approx(worst, rel=0.001)


def test_negative_output_conductance_reads_as_its_magnitude():
    figures = run(["window_end_units.sp"], gm_rout_control(), window_ends(gout_high="-0.5u"))
    assert figures["gout_ns_high"] == pytest.approx(-500, rel=0.001)
    assert figures["gm_rout_high"] == pytest.approx(50, rel=0.001)
    assert figures["gm_rout_low"] == pytest.approx(50, rel=0.001)
    assert figures["gm_rout"] == pytest.approx(50, rel=0.001)


@pytest.mark.parametrize("cout", [0, "1p"], ids=["open", "capacitive"])
def test_outputs_without_conductance_withhold_gm_rout(cout):
    # A capacitive output leaves a real part of a few 1e-22 S from rounding.
    figures = run(["window_end_units.sp"], gm_rout_control(), window_ends(gout_low=0, cout_low=cout))
    assert figures["gm_rout_high"] == pytest.approx(100, rel=0.001)
    for name in ("gout_ns_low", "gm_rout_low", "gm_rout"):
        with pytest.raises(MeasurementError):
            figures[name]


def test_missing_high_end_does_not_repeat_the_low_end():
    lines = (CASES / "window_end_units.sp").read_text().splitlines()
    kept = [line for line in lines if "_high" not in line]
    with tempfile.TemporaryDirectory() as folder:
        case = pathlib.Path(folder) / "low_end_only.sp"
        case.write_text("\n".join(kept) + "\n")
        figures = run([str(case)], gm_rout_control() + group("cmfb.sp", "excess delay at 1 MHz"), window_ends())
    assert figures["gm_rout_low"] == pytest.approx(50, rel=0.001)
    assert figures["delay_ns_low"] == pytest.approx(125, abs=0.05)
    for name in ("gm_rout_high", "gm_rout", "delay_ns_high", "delay_ns"):
        with pytest.raises(MeasurementError):
            figures[name]


def test_missing_units_have_no_gm_rout():
    figures = run(["source_only.sp"], gm_rout_control())
    with pytest.raises(MeasurementError):
        figures["gm_rout"]


# excess delay at 1 MHz

def delay_control():
    return preamble("cmfb.sp") + group("cmfb.sp", "excess delay at 1 MHz")


@pytest.mark.parametrize(
    "delay_low, delay_high, worst",
    [("20n", "45n", 45), ("45n", "20n", 45)],
    ids=["high_later", "low_later"],
)
def test_excess_delay_is_the_later_end(delay_low, delay_high, worst):
    figures = run(["window_end_units.sp"], delay_control(), window_ends(delay_low=delay_low, delay_high=delay_high))
    assert figures["delay_ns_low"] == pytest.approx(float(delay_low[:-1]), abs=0.05)
    assert figures["delay_ns_high"] == pytest.approx(float(delay_high[:-1]), abs=0.05)
    assert figures["delay_ns"] == pytest.approx(worst, abs=0.05)


def test_excess_delay_of_a_pole_is_its_phase_over_omega():
    # A 100 ns pole turns G by atan(0.628) at 1 MHz, less than its time constant.
    figures = run(["window_end_units.sp"], delay_control(), window_ends(delay_low="1p", delay_high="1p", tau_high="100n"))
    omega = 2 * math.pi * 1e6
    expected = math.atan(omega * 100e-9) / omega * 1e9
    assert figures["delay_ns_high"] == pytest.approx(expected, abs=0.05)
    assert figures["delay_ns_low"] == pytest.approx(0, abs=0.05)
    assert figures["delay_ns"] == pytest.approx(expected, abs=0.05)


def test_zero_transconductance_withholds_its_delay():
    figures = run(["window_end_units.sp"], delay_control(), window_ends(gm_high=0))
    assert figures["delay_ns_low"] == pytest.approx(125, abs=0.05)
    for name in ("delay_ns_high", "delay_ns"):
        with pytest.raises(MeasurementError):
            figures[name]


def test_missing_units_have_no_delay():
    figures = run(["source_only.sp"], delay_control())
    with pytest.raises(MeasurementError):
        figures["delay_ns"]


# Vtune sampled once a reference period

def loop_control():
    return preamble("loop.sp") + group("loop.sp", "Vtune sampled once a reference period")


@pytest.mark.parametrize("overshoot", [0.15, 0.30])
@pytest.mark.parametrize("step", [0.01, -0.01], ids=["up", "down"])
def test_overshoot(overshoot, step):
    figures = run(["vtune_second_order.sp"], loop_control(), {"overshoot": overshoot, "step": step, "ripple": 0})
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot, abs=1)
    assert figures["vtune_step_mv"] == pytest.approx(1e3 * step, rel=0.01)


@pytest.mark.parametrize("step", [0.01, -0.01], ids=["up", "down"])
def test_first_order_has_no_overshoot(step):
    figures = run(["vtune_first_order.sp"], loop_control(), {"step": step, "ripple": 0})
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1)


def test_overshoot_ignores_ripple_at_the_reference_period():
    # The ripple is 5 percent of the step. After the step it runs at 1.02 MHz and
    # passes zero at 80.5 us, so one sample a reference period sees none of it.
    figures = run(["vtune_second_order.sp"], loop_control(), {"overshoot": 0.15, "step": 0.01, "ripple": 0.0005})
    assert figures["overshoot_pct"] == pytest.approx(15, abs=1)


def test_first_order_with_ripple_has_no_overshoot():
    figures = run(["vtune_first_order.sp"], loop_control(), {"step": 0.01, "ripple": 0.0005})
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1)


def test_flat_vtune_has_no_overshoot_figure():
    figures = run(["vtune_first_order.sp"], loop_control(), {"step": 0, "ripple": 0})
    with pytest.raises(MeasurementError):
        figures["overshoot_pct"]


def test_missing_vtune_fails():
    with pytest.raises(MeasurementError):
        run(["source_only.sp"], loop_control())["overshoot_pct"]


# cold start

LOCK_TO_COPY = ['set vtune_text = "$&vtune_final"', 'set en_text = "$&en_time"', 'set ready_text = "$&ready_time"']


@pytest.mark.parametrize("ready_us, cold_start_us", [(20, 36.888), (60, 57.0)], ids=["settling_later", "ready_later"])
def test_cold_start_is_the_later_time(ready_us, cold_start_us):
    # The stand-in's Vtune leaves 0.3 V at 3 us and settles to 0.5 V with a 10 us
    # time constant. The band text is the tuning slope that the copy gives at
    # 0.5 V, 2 per volt, so the band is 5 mV, reached 10 us ln 40 after 3 us.
    control = preamble("lock.sp") + group("lock.sp", "cold start and supply")
    control += group("lock.sp", "vtune record for the copy run") + group("lock.sp", "preset against lock") + LOCK_TO_COPY
    control += ['set band_text = "2"'] + group("copy_settling.sp", "settling to 1% of lock")
    figures = run(["cold_start.sp"], control, {"ready_time": f"{ready_us}u", "tau": "10u"})
    assert figures["supply_ua"] == pytest.approx(100, rel=0.001)
    assert figures["vtune_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(36.888, abs=0.05)
    assert figures["cold_start_us"] == pytest.approx(cold_start_us, abs=0.05)
    assert figures["ready_us"] == pytest.approx(ready_us - 3, abs=0.01)
    assert figures["preset_error_mv"] == pytest.approx(-200 * math.exp(-1), abs=0.2)


def test_preset_needs_its_signal():
    control = preamble("lock.sp") + group("lock.sp", "cold start and supply") + group("lock.sp", "preset against lock")
    with pytest.raises(MeasurementError):
        run(["cold_start.sp"], [line for line in control if "preset" not in line or "meas" in line or "let" in line],
            {"ready_time": "20u", "tau": "10u"})["preset_error_mv"]


# residual tuning error

def residual_control(vtune):
    control = [f'set vtune_text = "{vtune}"'] + group("copy_response.sp", "locked response of the copy")
    return control + whole_control("copy_residual.sp")


def test_residual_bisection_is_the_tested_one():
    # The copy prints no vtune_v, which would clash with the lock's own figure.
    label = "quadrature by bisection"
    assert group("copy_residual.sp", label) == group("quadrature.sp", label)[:-1] + ['set quadrature_text = "$&vtune_quadrature"']


@pytest.mark.parametrize("vtune", [0.5, 0.56], ids=["slow_lock", "fast_lock"])
def test_residual_error(vtune):
    # The copy's edge is 2 MHz per volt, and the master copy shares its Vtune.
    figures = run(["tunable_ladder.sp", "locked_copy.sp", "tuned_master_cell.sp", "master_copy.sp"], residual_control(vtune), {"polarity": 1})
    quadrature = REFERENCE * CAPACITANCE / (SLOPE * detector_null())
    assert figures["quadrature_vtune_v"] == pytest.approx(quadrature, rel=0.005)
    assert figures["quadrature_edge_mhz"] == pytest.approx(2 * quadrature, rel=0.005)
    assert figures["residual_error_pct"] == pytest.approx(100 * (vtune / quadrature - 1), abs=0.15)


@pytest.mark.parametrize("polarity", [None, -1], ids=["missing", "inverted"])
def test_residual_error_needs_a_null(polarity):
    cases = ["tunable_ladder.sp", "locked_copy.sp"]
    if polarity is not None:
        cases += ["tuned_master_cell.sp", "master_copy.sp"]
    figures = run(cases, residual_control(0.5), {"polarity": polarity or 1})
    with pytest.raises(MeasurementError):
        figures["residual_error_pct"]


# slave copy runs

def copy_run(cases, deck, params, folder, monkeypatch):
    # The first run stands for the bench's own deck, the second for its post script.
    figures = run(cases, whole_control(deck), params, keep=folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return figures


def run_copy(arguments, capsys):
    status = slave_copy.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_lock_through_the_copy(tmp_path, monkeypatch, capsys):
    cases = ["tunable_ladder.sp", "locked_copy.sp", "tuned_master_cell.sp", "master_copy.sp", "cold_start.sp"]
    figures = copy_run(cases, "lock.sp", {"ready_time": "20u", "tau": "10u", "polarity": 1}, tmp_path, monkeypatch)
    assert figures["vtune_v"] == pytest.approx(0.5, abs=1e-4)
    controls = [argument for name in ("copy_response.sp", "copy_settling.sp", "copy_residual.sp")
                for argument in ("--control", str(BENCHES / name))]
    status, out, err = run_copy(controls + ["vtune_text=vtune_v", "en_text=en_time_s", "ready_text=ready_time_s"], capsys)
    assert status == 0, err
    copied = slave_copy.figures(out)
    assert copied["edge_mhz"] == pytest.approx(1.0, rel=0.005)
    assert copied["kt_per_v"] == pytest.approx(2.0, rel=0.01)
    assert copied["cold_start_us"] == pytest.approx(36.888, abs=0.1)
    quadrature = REFERENCE * CAPACITANCE / (SLOPE * detector_null())
    assert copied["residual_error_pct"] == pytest.approx(100 * (0.5 / quadrature - 1), abs=0.15)
    assert "xmegaf" not in (tmp_path / "copy.sp").read_text().lower().split(".control")[0].replace("xmegaf.", "")


def test_copy_fixtures_from_their_own_netlist(tmp_path, monkeypatch, capsys):
    # The transient holds no copy. The copy run takes its fixtures from --netlist.
    cases = ["tunable_ladder.sp", "cold_start.sp"]
    figures = copy_run(cases, "lock.sp", {"ready_time": "20u", "tau": "10u"}, tmp_path, monkeypatch)
    assert figures["vtune_v"] == pytest.approx(0.5, abs=1e-4)
    assert "xcopy_p" not in (tmp_path / "run.sp").read_text().lower()
    status, out, err = run_copy(["--netlist", str(CASES / "locked_copy.sp"), "--control", str(BENCHES / "copy_response.sp"),
                                 "vtune_text=vtune_v"], capsys)
    assert status == 0, err
    assert slave_copy.figures(out)["edge_mhz"] == pytest.approx(1.0, rel=0.005)


def test_copy_without_its_fixtures_fails(tmp_path, monkeypatch, capsys):
    figures = copy_run(["tunable_ladder.sp", "cold_start.sp"], "lock.sp", {"ready_time": "20u", "tau": "10u"}, tmp_path, monkeypatch)
    assert figures["vtune_v"] == pytest.approx(0.5, abs=1e-4)
    status, out, err = run_copy(["--control", str(BENCHES / "copy_response.sp"), "vtune_text=vtune_v"], capsys)
    assert status != 0 and out == ""


@pytest.mark.parametrize(
    "fixtures",
    [None, "vtune vtune_copy 0 dc 0\n.control\n.endc\n", "xmegaf a b megaf\n"],
    ids=["missing", "control", "macro"],
)
def test_copy_refuses_a_bad_netlist(fixtures, tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "vtune_v = 0.5\n")
    netlist = tmp_path / "fixtures.cir"
    if fixtures is not None:
        netlist.write_text(fixtures)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_copy(["--netlist", str(netlist), "--control", str(BENCHES / "copy_response.sp"), "vtune_text=vtune_v"],
                                capsys)
    assert status != 0 and out == ""
    assert "slave copy" in err


@pytest.mark.parametrize(
    "first, second, low_mhz, high_mhz, worse_mhz",
    [(0.494, 0.503, 0.988, 1.006, 0.988), (0.508, 0.497, 0.994, 1.016, 1.016)],
    ids=["low_worse", "high_worse"],
)
def test_wake_through_the_copy(first, second, low_mhz, high_mhz, worse_mhz, tmp_path, monkeypatch, capsys):
    # The copy's edge is 2 MHz per volt, so the worse end is the one farther from 1.00 MHz.
    params = {"ready_time": "254u", "vtune_first": first, "vtune_second": second, "output_error": "0.6m"}
    figures = copy_run(["tunable_ladder.sp", "locked_copy.sp", "wake_cycle.sp"], "wake.sp", params, tmp_path, monkeypatch)
    assert figures["ready_us"] == pytest.approx(4, abs=0.01)
    assert figures["sleep_ua"] == pytest.approx(0.5, rel=0.01)
    assert figures["droop_mv"] == pytest.approx(-4, abs=0.01)
    assert figures["vtune_wake_low_v"] == pytest.approx(min(first, second), abs=1e-4)
    assert figures["vtune_wake_high_v"] == pytest.approx(max(first, second), abs=1e-4)
    assert figures["output_locked_mv"] == pytest.approx(50, abs=0.01)
    assert figures["output_error_mv"] == pytest.approx(0.6, abs=0.01)
    status, out, err = run_copy(["--control", str(BENCHES / "copy_window.sp"), "--control", str(BENCHES / "wake_edge.sp"),
                                 "vtune_low_text=vtune_wake_low_v", "vtune_high_text=vtune_wake_high_v"], capsys)
    assert status == 0, err
    copied = slave_copy.figures(out)
    assert copied["window_edge_low_mhz"] == pytest.approx(low_mhz, rel=0.002)
    assert copied["window_edge_high_mhz"] == pytest.approx(high_mhz, rel=0.002)
    assert copied["window_edge_mhz"] == pytest.approx(worse_mhz, rel=0.002)
    assert copied["wake_edge_mhz"] == copied["window_edge_mhz"]


def test_wake_output_error_is_a_magnitude(tmp_path, monkeypatch):
    params = {"ready_time": "254u", "vtune_first": 0.5, "vtune_second": 0.5, "output_error": "-0.6m"}
    figures = copy_run(["tunable_ladder.sp", "locked_copy.sp", "wake_cycle.sp"], "wake.sp", params, tmp_path, monkeypatch)
    assert figures["output_error_mv"] == pytest.approx(0.6, abs=0.01)


def write_run(folder, log, deck=None):
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text(deck or "title\nxmegaf a b megaf\nr1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.end\n")


@pytest.mark.parametrize(
    "log",
    ["supply_ua = 100\n", "vtune_v = \n", "vtune_v = abc\n", "vtune_v = nan\n", "vtune_v = 0.5\nvtune_v = 0.6\n"],
    ids=["missing", "empty", "garbled", "not_finite", "two_values"],
)
def test_copy_refuses_a_bad_run_log(log, tmp_path, monkeypatch, capsys):
    write_run(tmp_path, log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_copy(["--control", str(BENCHES / "copy_window.sp"), "vtune_low_text=vtune_v"], capsys)
    assert status != 0
    assert out == ""
    assert "slave copy" in err


@pytest.mark.parametrize(
    "deck",
    ["title\nr1 a 0 1k\n.control\n.endc\n.end\n", "title\nxmegaf a megaf\nxmegaf b megaf\n.control\n.endc\n.end\n"],
    ids=["no_macro", "two_macros"],
)
def test_copy_needs_one_macro(deck, tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "vtune_v = 0.5\n", deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_copy(["--control", str(BENCHES / "copy_window.sp"), "vtune_low_text=vtune_v"], capsys)
    assert status != 0 and out == ""


@pytest.mark.parametrize("setting", ["vtune_text", "=vtune_v", "vtune_text="], ids=["no_sign", "no_variable", "no_figure"])
def test_copy_refuses_a_bad_setting(setting, tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "vtune_v = 0.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_copy(["--control", str(BENCHES / "copy_window.sp"), setting], capsys)
    assert status != 0 and out == ""


def test_copy_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run_copy(["--control", str(BENCHES / "copy_window.sp"), "vtune_low_text=vtune_v"], capsys)
    assert status != 0 and out == ""


def test_wake_needs_its_outputs_and_ctune():
    # The cold start stand-in has neither outputs nor Ctune.
    figures = run(["cold_start.sp"], whole_control("wake.sp"), {"ready_time": "20u", "tau": "10u"})
    for name in ("droop_mv", "output_error_mv"):
        with pytest.raises(MeasurementError):
            figures[name]


# refgap

@pytest.mark.parametrize("ready_dip", [1.2, 0.3], ids=["ready_held", "ready_dipped"])
def test_refgap_window_and_sleep(ready_dip):
    figures = run(["refgap_cycle.sp"], whole_control("refgap.sp"), {"ready_dip": ready_dip})
    assert figures["ready_gap_min_v"] == pytest.approx(ready_dip, abs=1e-3)
    assert figures["vtune_gap_low_v"] == pytest.approx(0.497, abs=1e-4)
    assert figures["vtune_gap_high_v"] == pytest.approx(0.504, abs=1e-4)
    assert figures["vtune_gap_mv"] == pytest.approx(7, abs=0.1)
    assert figures["bias_en_stopped_v"] == pytest.approx(0, abs=1e-3)
    assert figures["sleep_ua"] == pytest.approx(0.2, rel=0.01)


def test_refgap_needs_the_macro():
    # Without the macro's nodes the run saves nothing and ngspice fails.
    with pytest.raises(MeasurementError):
        run(["source_only.sp"], whole_control("refgap.sp"))["vtune_gap_low_v"]


# bias line settling

BIAS_LINE_FINALS = ["let t_en = 5u", "let vbn_v = 0.3", "let vbcn_v = 0.6", "let vbcp_v = 0.5", "let vbp_v = 0.7"]
BIAS_LINE_FIGURES = ["vbn_settle_us", "vbcn_settle_us", "vbcp_settle_us", "vbp_settle_us", "line_settle_us"]


def bias_line_control():
    control = ["tran 2n 40u 0 2n", *BIAS_LINE_FINALS]
    control += group("bias.sp", "bias line settling after enable") + group("bias.sp", "slowest line")
    return control + [f'echo "{name} = ${name}"'.replace("$", "$&") for name in BIAS_LINE_FIGURES]


@pytest.mark.parametrize(
    "taus, slowest",
    [((0.5, 0.4, 0.3, 0.7), "vbp_settle_us"), ((0.9, 0.4, 0.3, 0.2), "vbn_settle_us")],
    ids=["vbp_last", "vbn_first"],
)
def test_bias_lines_settle(taus, slowest):
    # Each line settles to 5 mV after tau ln(step / 5 mV).
    steps = {"vbn_settle_us": 0.3, "vbcn_settle_us": 0.6, "vbcp_settle_us": 0.7, "vbp_settle_us": 0.5}
    params = dict(zip(["tau_bn", "tau_bcn", "tau_bcp", "tau_bp"], [f"{tau}u" for tau in taus]))
    figures = run(["bias_lines.sp"], bias_line_control(), params)
    expected = {name: tau * math.log(step / 5e-3) for (name, step), tau in zip(steps.items(), taus)}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01)
    assert figures["line_settle_us"] == pytest.approx(expected[slowest], abs=0.01)


def test_unsettled_line_reads_the_whole_window():
    params = {"tau_bn": "0.5u", "tau_bcn": "0.4u", "tau_bcp": "0.3u", "tau_bp": "20u"}
    figures = run(["bias_lines.sp"], bias_line_control(), params)
    assert figures["line_settle_us"] == pytest.approx(25, abs=0.01)


def test_bias_lines_need_every_line():
    with pytest.raises(MeasurementError):
        run(["source_only.sp"], bias_line_control())["line_settle_us"]
