import pytest

from luzsum import ripple, ripple_phases, transfer


def codes_with(shift_by_phase):
    """Codes of the ripple frames when each phase moves the analog code by the given LSB."""
    found = []
    for phase, level, position in ripple.settings():
        x = level + position + (shift_by_phase.get(phase, 0.0) if phase is not None else 0.0)
        found.append(int(x // 1))
    return found


def test_quiet_frames_straddle_each_threshold():
    codes = codes_with({})
    worst, table = ripple.code_shift(codes)
    assert worst == 0
    assert [quiet for _, _, quiet, _ in table[::2]] == [level - 0.5 for level in ripple.LEVELS]


@pytest.mark.parametrize("shift, expected", [(0.3, 0.25), (-0.3, 0.25), (0.6, 0.5), (1.2, 1.25)])
def test_shift_is_read_in_quarter_lsb(shift, expected):
    worst, _ = ripple.code_shift(codes_with({ripple.PHASES_NS[0]: shift}))
    assert worst == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_worst_phase_is_picked_in_either_order(first, second):
    worst, _ = ripple.code_shift(codes_with({ripple.PHASES_NS[0]: first, ripple.PHASES_NS[1]: second}))
    assert worst == pytest.approx(0.75)


def test_missing_codes_fail():
    with pytest.raises(ValueError):
        ripple.code_shift(codes_with({})[:-1])


def test_vector_lands_on_its_code():
    name, weights, inputs = ripple.vector(32, 0.125)
    volts = transfer.ideal_sum(weights, inputs, 1.0, 20.0)
    assert transfer.analog_code(volts) == pytest.approx(32.125)


def test_square_wave_is_fifty_millivolts_for_half_a_frame():
    text = ripple.ripple_source()
    values = [float(word) for word in text.split("(")[1].rstrip(")\n").split()[1::2]]
    assert max(values) == pytest.approx(0.05)
    times = [float(word.rstrip("n")) for word in text.split("(")[1].rstrip(")\n").split()[0::2]]
    assert times == sorted(times)


def test_disturbance_takes_the_worst_decision_in_lsb():
    lsb = 0.8 * transfer.LSB
    trail = [-4 * lsb, 2 * lsb, -1 * lsb, 0.5 * lsb, -0.25 * lsb, 0.1 * lsb]
    quiet = [(trail, 1.0)]
    shaken = [([value + (0.5 * lsb if cycle == 2 else 0.0) for cycle, value in enumerate(trail)], 1.0 + 0.2 * transfer.LSB)]
    assert ripple_phases.disturbance(quiet, shaken, 0.8) == pytest.approx(0.5)
    shaken = [(trail, 1.0 - 0.7 * transfer.LSB)]
    assert ripple_phases.disturbance(quiet, shaken, 0.8) == pytest.approx(0.7)


def test_disturbance_stops_at_the_first_decision_that_went_the_other_way():
    lsb = 0.8 * transfer.LSB
    quiet = [([-0.2 * lsb, 16 * lsb, 8 * lsb, 4 * lsb, 2 * lsb, 1 * lsb], 1.0)]
    # the first decision went the other way, so the next trial falls instead of rising
    shaken = [([-0.1 * lsb, -16 * lsb, -8 * lsb, -4 * lsb, -2 * lsb, -1 * lsb], 1.0)]
    assert ripple_phases.disturbance(quiet, shaken, 0.8) == pytest.approx(0.1)
