import math

import pytest

from bench_control import MeasurementError, group, kit_start_up, preamble, run

DECK = "integrator.sp"
CAPACITANCE = 40e-12
LINEAR = {"vdd": 1.2, "a0": 5000, "gm": "50u", "vos": "100u", "vbal": 0.4, "shift": 0.35,
          "pside": 0.3, "nside": 0.2, "leak": "0.5n", "offset": "-5m"}


def gain_control():
    control = preamble(DECK) + group(DECK, "targets from the supply")
    for label in ["gain at the low end", "gain at the high end", "worst offset"]:
        control += group(DECK, label)
    return control


def hold_control():
    return preamble(DECK) + group(DECK, "targets from the supply") + group(DECK, "leakage with the bias off")


def linear(**changes):
    params = dict(LINEAR)
    params.update(changes)
    return params


def expected_offset_uv(params, ctune):
    return 1e6 * (float(params["vos"].rstrip("u")) * 1e-6 + (ctune - params["vbal"]) / params["a0"])


# gain across the lock range

def test_levels_gain_and_unity_frequency():
    figures = run(["integrator_linear.sp"], gain_control(), linear())
    assert figures["ctune_low_v"] == pytest.approx(0.6 - 0.35, abs=1e-3)
    assert figures["ctune_high_v"] == pytest.approx(1.2 - 0.2 - 0.35, abs=1e-3)
    assert figures["a0_low"] == pytest.approx(5000, rel=0.01)
    assert figures["a0_high"] == pytest.approx(5000, rel=0.01)
    unity_khz = 50e-6 / (2 * math.pi * CAPACITANCE) / 1e3
    assert figures["unity_low_khz"] == pytest.approx(unity_khz, rel=0.01)
    assert figures["unity_high_khz"] == pytest.approx(unity_khz, rel=0.01)
    assert figures["supply_ua"] == pytest.approx(5, rel=0.001)


def test_levels_follow_the_supply():
    figures = run(["integrator_linear.sp"], gain_control(), linear(vdd=1.32))
    assert figures["ctune_high_v"] == pytest.approx(1.32 - 0.2 - 0.35, abs=1e-3)


@pytest.mark.parametrize("vbal, worst", [(0.25, "high"), (0.65, "low")], ids=["high_worse", "low_worse"])
def test_offset_is_the_worse_end(vbal, worst):
    # The balance level sits at one end of the range, so the other end's offset
    # carries its distance over A0 as well.
    params = linear(vos="-60u", vbal=vbal, a0=2000)
    figures = run(["integrator_linear.sp"], gain_control(), params)
    low = expected_offset_uv(params, 0.25)
    high = expected_offset_uv(params, 0.65)
    assert figures["offset_low_uv"] == pytest.approx(low, abs=2)
    assert figures["offset_high_uv"] == pytest.approx(high, abs=2)
    assert figures["offset_uv"] == pytest.approx(high if worst == "high" else low, abs=2)
    assert abs(low - high) > 100


@pytest.mark.parametrize("pside, nside", [(0.3, 0.2), (0.15, 0.25)], ids=["nmos_least", "pmos_least"])
def test_least_output_vds(pside, nside):
    figures = run(["integrator_linear.sp"], gain_control(), linear(pside=pside, nside=nside))
    assert figures["out_vds_low_v"] == pytest.approx(min(pside, nside), abs=1e-4)
    assert figures["out_vds_high_v"] == pytest.approx(min(pside, nside), abs=1e-4)


def test_missing_integrator_has_no_gain():
    with pytest.raises(MeasurementError):
        run(["source_only.sp"], gain_control())["a0_low"]


# follower gate

@pytest.mark.parametrize("width, length, area", [("4u", "0.25u", 1.0), ("2u", "1u", 2.0)], ids=["one_um2", "two_um2"])
def test_follower_gate_area(width, length, area, tmp_path):
    kit_start_up(tmp_path)
    figures = run(["integrator_follower.sp"], ["op"] + group(DECK, "follower gate"),
                  {"width": width, "length": length}, keep=tmp_path)
    assert figures["follower_gate_um2"] == pytest.approx(area, rel=1e-3)


def test_missing_follower_has_no_area():
    with pytest.raises(MeasurementError):
        run(["source_only.sp"], group(DECK, "follower gate"))["follower_gate_um2"]


# leakage with the bias off

@pytest.mark.parametrize("leak_na", [0.5, -0.25], ids=["falling", "rising"])
def test_leak_sign_and_size(leak_na):
    figures = run(["integrator_linear.sp"], hold_control(), linear(leak=f"{leak_na}n"))
    assert figures["leak_na"] == pytest.approx(leak_na, rel=0.02)
    assert figures["keeper_offset_mv"] == pytest.approx(-5, abs=0.01)
    assert figures["ctune_hold_v"] == pytest.approx(0.45, abs=1e-4)
    assert figures["sleep_na"] == pytest.approx(100, rel=0.001)


def test_missing_hold_circuit_has_no_leak():
    with pytest.raises(MeasurementError):
        run(["source_only.sp"], hold_control())["leak_na"]
