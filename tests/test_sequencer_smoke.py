import pytest

from bench_control import group, run

DECK = "sequencer_smoke.sp"
CASE = "sequencer_smoke_outputs.sp"
LABELS = [
    "event times",
    "cold start",
    "sleep",
    "wake",
    "missing pulses",
    "lost REF with EN high",
    "lost REF with EN falling",
    "figures",
]
EXPECTED = {
    "ready_cold_edges": 128,
    "clamp_cold_edges": 124,
    "hold_cold_edges": 16,
    "preset_start_edges": 8,
    "preset_end_edges": 16,
    "settle_cold_us": 4,
    "sleep_hold_us": 2.65,
    "sleep_bias_en_us": 3.65,
    "bias_en_wake_edges": 4,
    "clamp_wake_edges": 4,
    "ready_wake_edges": 7,
    "hold_wake_edges": 15,
    "settle_wake_us": 3,
    "gap_low_close_edges": 11,
    "gap_high_close_us": 10.5,
    "ready_gap_min": 1.2,
    "ready_return_edges": 130,
    "preset_return_edges": 10,
    "bias_en_lost_asleep": 0,
    "ready_lost_asleep": 0,
    "hold_lost_asleep": 0,
}


def smoke(cold_ready=0, wake_hold=0):
    # The bench's own preamble saves nodes inside the sequencer, which the
    # ideal case does not have.
    control = ["tran 100n 390u", "let half = v(VDD)[0] / 2"]
    for label in LABELS:
        control += group(DECK, label)
    return run([CASE], control, {"cold_ready": cold_ready, "wake_hold": wake_hold})


def test_figures_at_known_edges():
    figures = smoke()
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.02), name
    assert figures["gap_low_open_ns"] == pytest.approx(0.5, abs=0.2)
    assert figures["gap_high_open_ns"] == pytest.approx(0.5, abs=0.2)


@pytest.mark.parametrize("cycles", [-1, 2])
def test_moved_edges_are_counted(cycles):
    figures = smoke(cold_ready=cycles, wake_hold=cycles)
    assert figures["ready_cold_edges"] == 128 + cycles
    assert figures["settle_cold_us"] == pytest.approx(4 + cycles, abs=0.01)
    assert figures["hold_wake_edges"] == 15 + cycles
