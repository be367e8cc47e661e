import pytest

from bench_control import MeasurementError, group, kit_start_up, preamble, run


# tuning slope

def slope_control(vtune):
    return [f"let vtune_quadrature = {vtune}"] + group("quadrature.sp", "tuning slope")


@pytest.mark.parametrize("vtune", [0.5, 1.0])
def test_tuning_slope(vtune):
    # The slave's edge is proportional to Vtune, so K_t is 1/Vtune.
    figures = run(["tunable_ladder.sp", "tuned_slave.sp"], slope_control(vtune))
    assert figures["kt_per_v"] == pytest.approx(1 / vtune, rel=0.02)


def test_flat_response_has_no_slope():
    figures = run(["resistive_divider.sp"], ["let vtune_quadrature = 0.5"] + group("quadrature.sp", "tuning slope"))
    with pytest.raises(MeasurementError):
        figures["kt_per_v"]


def test_missing_slave_has_no_slope():
    figures = run(["source_only.sp"], slope_control(0.5))
    with pytest.raises(MeasurementError):
        figures["kt_per_v"]


# preset against quadrature

@pytest.mark.parametrize("level, error_mv", [(0.70, 50), (0.60, -50)], ids=["above", "below"])
def test_preset_error(level, error_mv):
    control = ["let vtune_quadrature = 0.65", "op"] + group("quadrature.sp", "preset against quadrature")
    figures = run(["preset_replica.sp"], control, {"level": level})
    assert figures["preset_gate_v"] == pytest.approx(level, abs=1e-3)
    assert figures["preset_error_mv"] == pytest.approx(error_mv, abs=1)


def test_missing_replica_has_no_preset():
    control = ["let vtune_quadrature = 0.65", "op"] + group("quadrature.sp", "preset against quadrature")
    figures = run(["source_only.sp"], control)
    with pytest.raises(MeasurementError):
        figures["preset_gate_v"]
    with pytest.raises(MeasurementError):
        figures["preset_error_mv"]


# triode overdrive of one slave unit

def overdrive_control(threshold):
    # The kit's threshold is read from the device, which the case has not, so
    # the test sets it in its place.
    lines = group("quadrature.sp", "triode overdrive of one slave unit", keep=lambda line: "@n." not in line)
    return ["op", f"let triode_threshold = {threshold}"] + lines


@pytest.mark.parametrize("source_p, source_n", [(0.28, 0.25), (0.25, 0.28)], ids=["n_lower", "p_lower"])
def test_triode_overdrive_takes_the_lower_source(source_p, source_n):
    params = {"source_p": source_p, "source_n": source_n}
    figures = run(["triode_sources.sp"], overdrive_control(0.3), params)
    assert figures["triode_overdrive_v"] == pytest.approx(0.75 - 0.25 - 0.3, abs=1e-3)


def test_missing_unit_has_no_overdrive():
    figures = run(["source_only.sp"], overdrive_control(0.3))
    with pytest.raises(MeasurementError):
        figures["triode_overdrive_v"]


# output common mode against VCM

@pytest.mark.parametrize(
    "first, second, third, expected_mv",
    [(0.002, -0.0005, 0.001, 2.0), (0.0005, 0.001, -0.003, 3.0), (-0.004, 0.001, 0.002, 4.0)],
    ids=["worst_first", "worst_last", "worst_negative"],
)
def test_common_mode_offset_is_the_worst(first, second, third, expected_mv):
    control = ["op"] + group("quadrature.sp", "output common mode against VCM")
    figures = run(["slave_common_mode.sp"], control, {"first": first, "second": second, "third": third})
    assert figures["cm_offset_mv"] == pytest.approx(expected_mv, abs=0.01)


def test_missing_vcm_has_no_offset():
    control = ["op"] + group("quadrature.sp", "output common mode against VCM")
    figures = run(["source_only.sp"], control)
    with pytest.raises(MeasurementError):
        figures["cm_offset_mv"]


# Gm against input common mode

def common_mode_control():
    return preamble("cmfb.sp") + group("cmfb.sp", "Gm against input common mode")


def common_mode_params(low, high):
    params = {}
    for end, (minus, middle, plus) in (("low", low), ("high", high)):
        params[f"gm_{end}_minus"] = minus
        params[f"gm_{end}_middle"] = middle
        params[f"gm_{end}_plus"] = plus
    return params


@pytest.mark.parametrize(
    "low, high, expected",
    [
        ((12.0e-6, 12.5e-6, 13.0e-6), (12.4e-6, 12.5e-6, 12.6e-6), 0.8),
        ((12.4e-6, 12.5e-6, 12.6e-6), (13.0e-6, 12.5e-6, 12.0e-6), -0.8),
        ((12.3e-6, 12.5e-6, 12.7e-6), (12.25e-6, 12.5e-6, 12.75e-6), 0.4),
    ],
    ids=["worst_low", "worst_high_falling", "worst_high"],
)
def test_gm_common_mode_slope_is_the_worst(low, high, expected):
    figures = run(["common_mode_units.sp"], common_mode_control(), common_mode_params(low, high))
    assert figures["gm_cm_pct_per_mv"] == pytest.approx(expected, abs=0.005)


def test_missing_units_have_no_common_mode_slope():
    figures = run(["source_only.sp"], common_mode_control())
    with pytest.raises(MeasurementError):
        figures["gm_cm_pct_per_mv"]


# pair transconductance

def pair_lines():
    return ["op"] + group("bias.sp", "pair transconductance")


def pair_control():
    difference = [
        "let difference_gm_us = (i(vdrain_below) - i(vdrain_above)) / 2e-3 * 1e6",
        'echo "difference_gm_us = $&difference_gm_us"',
    ]
    return pair_lines() + difference


@pytest.mark.parametrize("gate", [0.45, 0.6])
def test_pair_gm_is_the_slope_of_its_current(gate, tmp_path):
    # The kit device's gm against the change of its drain current over 2 mV of gate.
    kit_start_up(tmp_path)
    figures = run(["pair_devices.sp"], pair_control(), {"gate": gate}, keep=tmp_path)
    assert figures["difference_gm_us"] > 1
    assert figures["pair_gm_us"] == pytest.approx(figures["difference_gm_us"], rel=0.002)


def test_missing_pair_has_no_gm():
    figures = run(["source_only.sp"], pair_lines())
    with pytest.raises(MeasurementError):
        figures["pair_gm_us"]
