import numpy as np
import pytest

from luzsum import directed, offset, search, transfer, waves


def counted(true, kept_above=True):
    """A column stub whose MSB is kept from true LSB up (or, with a swapped sign, below it)."""
    calls = []

    def step(lsb):
        calls.append(lsb)
        return (lsb >= true) == kept_above
    return step, calls


@pytest.mark.parametrize("true", [0.73, -1.41, 0.0, 2.4, -2.4, 1.25, -0.01])
def test_search_finds_a_known_transition(true):
    step, calls = counted(true)
    found = offset.find(step)
    assert abs(found - true) <= offset.WIDTH_LSB / 2 + 1e-12
    assert len(calls) <= 7


@pytest.mark.parametrize("true, steps", [(0.3, 2), (-0.3, 2), (0.5, 3), (-0.6, 3), (1.0, 5)])
def test_transition_near_the_start_takes_few_steps(true, steps):
    step, calls = counted(true)
    offset.find(step)
    assert calls[:2] == [0.0, offset.WIDTH_LSB if true > 0 else -offset.WIDTH_LSB]
    assert len(calls) == steps


@pytest.mark.parametrize("true", [0.73, -1.41, 0.0, 2.4, -2.4, 1.25, -0.01])
@pytest.mark.parametrize("start", [-2.5, -0.625, 0.3125, 1.875])
def test_start_far_from_the_transition_reads_the_same(true, start):
    step, calls = counted(true)
    assert offset.find(step, start) == pytest.approx(offset.find(counted(true)[0]))
    assert all(abs(lsb) <= offset.SPAN_LSB for lsb in calls)
    assert all((lsb / offset.WIDTH_LSB) == pytest.approx(round(lsb / offset.WIDTH_LSB)) for lsb in calls)


@pytest.mark.parametrize("corner, start", [("near", 0.0), ("high", 0.625), ("low", -0.625), ("other", 0.0)])
def test_search_starts_at_the_corner_mean_on_the_grid(monkeypatch, corner, start):
    monkeypatch.setattr(offset, "EXPECTED_LSB", {"near": -0.07, "high": 0.50, "low": -0.61})
    assert offset.start_for(corner) == pytest.approx(start)


@pytest.mark.parametrize("true", [2.6, 7.0, -2.6, -7.0])
@pytest.mark.parametrize("start", [0.0, 0.625, -0.625])
def test_transition_beyond_the_span_fails(true, start):
    step, calls = counted(true)
    with pytest.raises(search.BracketError):
        offset.find(step, start)
    assert max(abs(lsb) for lsb in calls) == offset.SPAN_LSB


def test_swapped_decision_fails_the_bracket():
    step, _ = counted(0.3, kept_above=False)
    with pytest.raises(search.BracketError):
        offset.find(step)


def test_input_and_offset_are_inverse():
    for lsb in (-2.0, 0.0, 0.37, 2.5):
        assert offset.offset_of(offset.input_for(lsb)) == pytest.approx(lsb)
    # one LSB at the summing node is 21 LSB at the single weighted input
    assert offset.input_for(1.0) - offset.input_for(0.0) == pytest.approx(21 * transfer.LSB)
    assert offset.input_for(0.0) == pytest.approx(1.0)


def test_read_falls_after_the_msb_is_registered_and_before_the_next_edge():
    after_edge = offset.msb_read_ns(0) - directed.frame_start_ns(0) - 10.5 * 6.25
    assert 1.0 <= after_edge < 3.125
    assert offset.msb_read_ns(2) - offset.msb_read_ns(0) == pytest.approx(2 * directed.FRAME_NS)


def d5_wave(final, edge_ns=76.3):
    time = np.linspace(0, 80e-9, 801)
    values = np.where(time < 70e-9, 0.0, 1.8)
    values = np.where(time >= edge_ns * 1e-9, final, values)
    return time, values


@pytest.mark.parametrize("final, kept", [(1.8, True), (0.0, False)])
def test_settled_bit_reads_the_decision(final, kept):
    time, values = d5_wave(final)
    assert offset.settled_bit(time, values, 78e-9) is kept


def test_bit_still_moving_at_the_read_fails():
    time, values = d5_wave(0.0)
    values = np.where((time > 77.5e-9) & (time < 78.5e-9), 0.9, values)
    with pytest.raises(waves.WaveformError):
        offset.settled_bit(time, values, 78e-9)


def test_bit_that_never_switches_fails():
    time = np.linspace(0, 80e-9, 801)
    with pytest.raises(waves.WaveformError):
        offset.settled_bit(time, np.zeros_like(time), 78e-9)


def test_offset_search_refuses_to_run_without_models(tmp_path):
    assert offset.main(["--folder", str(tmp_path), "--header", "", "--netlist", ""]) == 1
