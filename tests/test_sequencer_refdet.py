import pytest

from bench_control import group, preamble, run

DECK = "refdet.sp"
CASE = "sequencer_refdet_flags.sp"
LABELS = [
    "gap and return times",
    "short-gap flag on single missing pulses",
    "glitch check while REF runs",
    "supply current",
    "figures",
]


def control():
    lines = preamble(DECK)
    for label in LABELS:
        lines += group(DECK, label)
    return lines


def flags(low=0.7e-6, high=0.65e-6, dip=0, trip_high=1):
    parameters = {"short_delay_low": low, "short_delay_high": high, "dip": dip, "trip_high": trip_high}
    return run([CASE], control(), parameters)


@pytest.mark.parametrize("low, high", [(0.7e-6, 0.65e-6), (0.62e-6, 0.81e-6)])
def test_short_gap_times(low, high):
    figures = flags(low, high)
    assert figures["short_gap_low_us"] == pytest.approx(low * 1e6, abs=0.005)
    assert figures["short_gap_high_us"] == pytest.approx(high * 1e6, abs=0.005)
    assert figures["short_return_low_us"] == pytest.approx(0.1, abs=0.005)
    assert figures["short_return_high_us"] == pytest.approx(0.1, abs=0.005)


def test_long_gap_times_and_levels():
    figures = flags()
    assert figures["gap_low_us"] == pytest.approx(2.2, abs=0.005)
    assert figures["gap_high_us"] == pytest.approx(2.3, abs=0.005)
    assert figures["return_low_us"] == pytest.approx(0.25, abs=0.005)
    assert figures["return_high_us"] == pytest.approx(0.3, abs=0.005)
    assert figures["ref_ok_single_min"] == pytest.approx(1.2, abs=0.01)
    assert figures["ref_ok_stopped_max"] == pytest.approx(0, abs=0.01)
    assert figures["ref_run_running_min"] == pytest.approx(1.2, abs=0.01)
    assert figures["ref_run_return_min"] == pytest.approx(1.2, abs=0.01)
    assert figures["ref_run_stopped_max"] == pytest.approx(0, abs=0.01)
    assert figures["supply_na"] == pytest.approx(50, rel=0.01)


def test_dip_while_running_is_seen():
    figures = flags(dip=1)
    assert figures["ref_run_running_min"] == pytest.approx(0, abs=0.01)
    assert figures["ref_run_return_min"] == pytest.approx(1.2, abs=0.01)


def test_flag_that_never_falls_fails():
    figures = flags(trip_high=0)
    assert figures["short_gap_high_us"] < 0
    assert figures["short_gap_low_us"] == pytest.approx(0.7, abs=0.005)
