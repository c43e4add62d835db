import pytest

from luzsum import ripple, transfer

GAIN = 0.8
LSB_AT_TOP = GAIN * transfer.LSB


def frame(sample, trail):
    return ([value * LSB_AT_TOP for value in trail], sample)


def quiet_frames():
    """One frame per setting whose MSB trial compares the level's sample with 1.0 V through GAIN."""
    frames = []
    for _, level in ripple.settings():
        sample = transfer.VREFN + level * transfer.LSB
        first = (transfer.VCM - sample) / transfer.LSB
        frames.append(frame(sample, [first, 16, 8, 4, 2, 1]))
    return frames


def shifted(frames, phase, level, sample_lsb=0.0, input_lsb=0.0):
    found = list(frames)
    index = ripple.settings().index((phase, level))
    inputs, sample = found[index]
    found[index] = ([value + input_lsb * LSB_AT_TOP for value in inputs], sample + sample_lsb * transfer.LSB)
    return found


# SETTINGS AND STIMULUS

def test_quiet_frames_come_first_and_cover_every_level_and_phase():
    settings = ripple.settings()
    assert settings[:len(ripple.LEVELS)] == [(None, level) for level in ripple.LEVELS]
    assert sorted(set(phase for phase, _ in settings if phase is not None)) == sorted(ripple.PHASES_NS)
    assert len(ripple.vectors()) == len(settings) + 1


def test_worst_phases_put_an_edge_on_the_sample_instant():
    sample_instant = 9 * ripple.CYCLE_NS
    for phase in ripple.PHASES_NS:
        edges = {phase % 100, (phase + 50) % 100}
        assert sample_instant in edges


def test_vector_lands_on_its_code():
    name, weights, inputs = ripple.vector(32, 0.125)
    volts = transfer.ideal_sum(weights, inputs, 1.0, 20.0)
    assert transfer.analog_code(volts) == pytest.approx(32.125)


def test_square_wave_is_fifty_millivolts_for_half_a_frame_and_never_overlaps():
    text = ripple.ripple_source()
    words = text.split("(")[1].rstrip(")\n").split()
    values = [float(word) for word in words[1::2]]
    times = [float(word.rstrip("n")) for word in words[0::2]]
    assert max(values) == pytest.approx(0.05)
    assert min(values) == 0.0
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    first_rise = times[values.index(0.05) - 1]
    assert first_rise == pytest.approx(ripple.directed.frame_start_ns(len(ripple.LEVELS) + 1) + ripple.PHASES_NS[0])


def test_run_ends_after_the_last_decision():
    last = ripple.directed.frame_start_ns(len(ripple.settings())) + 15 * ripple.CYCLE_NS
    assert last < ripple.run_ns() < last + ripple.CYCLE_NS / 2


# COLUMN INPUTS

def test_attenuation_is_read_from_two_quiet_frames_despite_a_pedestal():
    low, high = frame(0.8125, [0, 0]), frame(1.1875, [0, 0])
    pedestal = 0.002
    low = ([GAIN * (1.0 - 0.8125) + pedestal], 0.8125)
    high = ([GAIN * (1.0 - 1.1875) + pedestal], 1.1875)
    assert ripple.attenuation_of(low, high) == pytest.approx(GAIN)


@pytest.mark.parametrize("gain", [0.2, 1.3, -0.8])
def test_implausible_attenuation_fails(gain):
    low = ([gain * 0.1875], 0.8125)
    high = ([gain * -0.1875], 1.1875)
    with pytest.raises(ValueError):
        ripple.attenuation_of(low, high)


def test_quiet_samples_too_close_fail():
    with pytest.raises(ValueError):
        ripple.attenuation_of(([0.01], 1.0), ([0.0], 1.01))


def test_disturbance_takes_the_worst_decision_in_lsb():
    trail = [-4, 2, -1, 0.5, -0.25, 0.1]
    quiet = [frame(1.0, trail)]
    moved = [value + (0.5 if cycle == 2 else 0.0) for cycle, value in enumerate(trail)]
    shaken = [(frame(1.0, moved)[0], 1.0 + 0.2 * transfer.LSB)]
    assert ripple.disturbance(quiet, shaken, GAIN) == pytest.approx(0.5)
    shaken = [frame(1.0 - 0.7 * transfer.LSB, trail)]
    assert ripple.disturbance(quiet, shaken, GAIN) == pytest.approx(0.7)


def test_disturbance_stops_at_the_first_decision_that_went_the_other_way():
    quiet = [frame(1.0, [-0.2, 16, 8, 4, 2, 1])]
    # the first decision went the other way, so the next trial falls instead of rising
    shaken = [frame(1.0, [-0.1, -16, -8, -4, -2, -1])]
    assert ripple.disturbance(quiet, shaken, GAIN) == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(0.3, 0.0625), (0.0625, 0.3)])
def test_column_shift_picks_the_worst_level_at_each_phase(first, second):
    frames = shifted(quiet_frames(), ripple.PHASES_NS[0], ripple.LEVELS[0], input_lsb=first)
    frames = shifted(frames, ripple.PHASES_NS[0], ripple.LEVELS[-1], input_lsb=second)
    frames = shifted(frames, ripple.PHASES_NS[1], ripple.LEVELS[1], sample_lsb=-0.125)
    shifts, gain = ripple.column_shifts(frames)
    assert gain == pytest.approx(GAIN)
    assert shifts[ripple.PHASES_NS[0]] == pytest.approx((0.0, max(first, second)))
    assert shifts[ripple.PHASES_NS[1]] == pytest.approx((0.125, 0.0))


def test_missing_frames_fail():
    with pytest.raises(KeyError):
        ripple.column_shifts(quiet_frames()[:-1])


# COMPARATOR

def trip_log(trips, steps=ripple.TRIP_STEPS):
    """Echoed steps of a bisection over the span for each (label, decision): trip volts."""
    lines = ["Note: no lines but the echoed steps matter"]
    for (label, decision), trip in trips.items():
        low, high = -ripple.TRIP_SPAN_VOLTS, ripple.TRIP_SPAN_VOLTS
        for _ in range(steps):
            middle = (low + high) / 2
            kept = middle > trip
            lines.append(f"trip {label} {decision} {middle:.9e} {int(kept)}")
            high, low = (middle, low) if kept else (high, middle)
    return "\n".join(lines) + "\n"


def all_trips(quiet=0.0, moves=None):
    moves = moves or {}
    labels = ["quiet", *(f"{phase:g}" for phase in ripple.PHASES_NS)]
    return {(label, decision): quiet + moves.get((label, decision), 0.0)
            for label in labels for decision in range(len(ripple.DECISION_CYCLES))}


def test_trip_points_come_from_the_nearest_kept_and_cleared_steps():
    trips = ripple.trip_points(trip_log({("quiet", 0): 0.00123, ("56.25", 3): -0.0021}))
    resolution = 2 * ripple.TRIP_SPAN_VOLTS / 2 ** ripple.TRIP_STEPS
    assert trips[("quiet", 0)] == pytest.approx(0.00123, abs=resolution)
    assert trips[("56.25", 3)] == pytest.approx(-0.0021, abs=resolution)


@pytest.mark.parametrize("trip", [0.009, -0.009])
def test_trip_outside_the_span_fails(trip):
    with pytest.raises(ValueError):
        ripple.trip_points(trip_log({("quiet", 0): trip}))


def test_short_or_empty_trip_log_fails():
    with pytest.raises(ValueError):
        ripple.trip_points(trip_log({("quiet", 0): 0.0}, steps=ripple.TRIP_STEPS - 1))
    with pytest.raises(ValueError):
        ripple.trip_points("ngspice printed nothing useful\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_comparator_shift_is_the_worst_decision_in_lsb_at_the_summing_node(sign):
    phase = ripple.PHASES_NS[1]
    moves = {(f"{phase:g}", 4): sign * 0.5 * LSB_AT_TOP, (f"{phase:g}", 1): 0.25 * LSB_AT_TOP}
    shifts = ripple.comparator_shifts(all_trips(0.001, moves), GAIN)
    resolution = ripple.trip_resolution(GAIN)
    assert 0 < resolution < 1 / 32
    assert shifts[phase] == pytest.approx(0.5 + resolution)
    assert shifts[ripple.PHASES_NS[0]] == pytest.approx(resolution)


def test_comparator_shift_needs_every_decision():
    trips = all_trips()
    del trips[("quiet", 5)]
    with pytest.raises(ValueError):
        ripple.comparator_shifts(trips, GAIN)


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_code_shift_adds_both_parts_and_takes_the_worst_phase(first, second):
    column = {ripple.PHASES_NS[0]: (first, 0.05), ripple.PHASES_NS[1]: (0.05, second)}
    comparator = {ripple.PHASES_NS[0]: 0.1, ripple.PHASES_NS[1]: 0.1}
    worst, phase = ripple.code_shift(column, comparator)
    assert worst == pytest.approx(0.6)
    assert phase == (ripple.PHASES_NS[0] if first > second else ripple.PHASES_NS[1])


def test_comparator_deck_searches_every_decision_at_every_phase():
    text = ripple.comparator_deck("header.spice", "cells.spice", 1.8)
    assert text.count("repeat ") == 3 * len(ripple.DECISION_CYCLES)
    assert "alter @vripple[pulse] = [ 0 0 " in text
    assert "alter @vripple[pulse] = [ 0 0.05 56.3000n 1n 1n 49n 100n ]" in text
    assert text.startswith("luzsum comparator")
