import pytest

from luzsum import ripple_phases, transfer

GAIN = 0.8
LSB_AT_TOP = GAIN * transfer.LSB


def frame(sample, trail):
    return ([value * LSB_AT_TOP for value in trail], sample)


def test_attenuation_is_read_from_two_quiet_frames_despite_a_pedestal():
    pedestal = 0.002
    low = ([GAIN * (1.0 - 0.8125) + pedestal], 0.8125)
    high = ([GAIN * (1.0 - 1.1875) + pedestal], 1.1875)
    assert ripple_phases.attenuation_of(low, high) == pytest.approx(GAIN)


@pytest.mark.parametrize("gain", [0.2, 1.3, -0.8])
def test_implausible_attenuation_fails(gain):
    with pytest.raises(ValueError):
        ripple_phases.attenuation_of(([gain * 0.1875], 0.8125), ([gain * -0.1875], 1.1875))


def test_quiet_samples_too_close_fail():
    with pytest.raises(ValueError):
        ripple_phases.attenuation_of(([0.01], 1.0), ([0.0], 1.01))


def test_disturbance_takes_the_worst_decision_in_lsb():
    trail = [-4, 2, -1, 0.5, -0.25, 0.1]
    quiet = [frame(1.0, trail)]
    moved = [value + (0.5 if cycle == 2 else 0.0) for cycle, value in enumerate(trail)]
    shaken = [(frame(1.0, moved)[0], 1.0 + 0.2 * transfer.LSB)]
    assert ripple_phases.disturbance(quiet, shaken, GAIN) == pytest.approx(0.5)
    shaken = [frame(1.0 - 0.7 * transfer.LSB, trail)]
    assert ripple_phases.disturbance(quiet, shaken, GAIN) == pytest.approx(0.7)


def test_disturbance_stops_at_the_first_decision_that_went_the_other_way():
    quiet = [frame(1.0, [-0.2, 16, 8, 4, 2, 1])]
    # the first decision went the other way, so the next trial falls instead of rising
    shaken = [frame(1.0, [-0.1, -16, -8, -4, -2, -1])]
    assert ripple_phases.disturbance(quiet, shaken, GAIN) == pytest.approx(0.1)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(ripple_phases.waves.WaveformError):
        ripple_phases.inputs_at_decisions(tmp_path / "wave.txt")
