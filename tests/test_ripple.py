import pytest

from luzsum import directed, offset, ripple, search, transfer

QUIET = {4: 0.31, 32: 0.97, 60: -1.2}


def column(shifts, quiet=QUIET, calls=None):
    """A step stub whose threshold at each level moves by shifts[(level, phase)] under the wave."""
    def step(level, position, phase):
        if calls is not None:
            calls.append((level, phase))
        threshold = quiet[level] + (0.0 if phase is None else shifts.get((level, phase), 0.0))
        return position >= threshold
    return step


def table_for(step):
    return {level: ripple.thresholds(step, level) for level in ripple.LEVELS}


# SEARCH

def test_resolution_is_a_sixteenth_of_an_lsb():
    assert ripple.resolution() <= 1 / 16


def test_thresholds_are_found_within_their_resolution():
    calls = []
    found = ripple.thresholds(column({(32, 50.0): 0.5}, calls=calls), 32)
    low, high = found[None]
    assert low < 0.97 <= high and high - low == pytest.approx(ripple.GRID_LSB)
    assert found[50.0][0] - found[None][0] == pytest.approx(0.5, abs=ripple.resolution())
    assert len(calls) <= 7 + 7 * len(ripple.PHASES_NS)


def test_small_shift_takes_few_steps():
    calls = []
    ripple.thresholds(column({(4, 50.0): 0.12}, calls=calls), 4)
    assert len([call for call in calls if call[1] is not None]) <= 5


@pytest.mark.parametrize("first, second", [(0.3, -0.62), (-0.62, 0.3)])
def test_worst_shift_is_picked_in_either_order_and_either_sign(first, second):
    shifts = {(4, 50.0): first, (60, 50.0): second}
    worst, where = ripple.code_shift(table_for(column(shifts)))
    assert worst == pytest.approx(0.62, abs=ripple.resolution())
    assert where == ((4, 50.0) if abs(first) > abs(second) else (60, 50.0))


@pytest.mark.parametrize("first, second", [(0.56, 0.19), (0.19, -0.56)])
def test_worst_phase_is_picked_in_either_order(first, second):
    step = column({(60, 50.0): first, (60, 56.25): second})
    worst, where = ripple.code_shift({level: ripple.thresholds(step, level, (50.0, 56.25)) for level in ripple.LEVELS})
    assert worst == pytest.approx(0.56, abs=ripple.resolution())
    assert where == ((60, 50.0) if abs(first) > abs(second) else (60, 56.25))


def test_shift_of_one_lsb_reads_one_not_half_or_two():
    worst, _ = ripple.code_shift(table_for(column({(32, 50.0): 1.0})))
    assert worst == pytest.approx(1.0, abs=ripple.resolution())


@pytest.mark.parametrize("shifts, quiet", [({(32, 50.0): 2.2}, QUIET), ({(4, 50.0): -2.2}, QUIET),
                                           ({}, {4: 0.0, 32: 4.2, 60: 0.0})])
def test_threshold_beyond_its_span_fails(shifts, quiet):
    with pytest.raises(search.BracketError):
        table_for(column(shifts, quiet))


@pytest.mark.parametrize("workers", [1, 2])
def test_pooled_searches_match_the_sequential_ones(workers):
    step = column({(60, 50.0): -0.4, (4, 50.0): 0.7})
    assert ripple.all_thresholds(step, workers) == table_for(step)


def test_failed_search_in_the_pool_fails():
    with pytest.raises(search.BracketError):
        ripple.all_thresholds(column({(32, 50.0): 3.0}))


def test_no_threshold_fails():
    with pytest.raises(ValueError):
        ripple.code_shift({})


# EXPECTED THRESHOLDS

def expected_column(corner, moved=0.0, calls=None):
    """A step stub whose thresholds lie where the corner's table expects them, all moved by moved LSB."""
    quiet = {level: ripple.EXPECTED[corner][level][0] + moved for level in ripple.LEVELS}
    shifts = {(level, phase): shift for level in ripple.LEVELS
              for phase, shift in ripple.EXPECTED[corner][level][1].items()}
    return column(shifts, quiet, calls)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_every_corner_expects_every_level_and_phase_on_the_grid(corner):
    assert set(ripple.EXPECTED[corner]) == set(ripple.LEVELS)
    for level in ripple.LEVELS:
        quiet, shifts = ripple.EXPECTED[corner][level]
        assert (quiet * 32) == pytest.approx(round(quiet * 32), abs=0.01) and round(quiet * 32) % 2 == 1
        assert set(ripple.PHASES_NS) <= set(shifts)
        assert all((shift * 16) == pytest.approx(round(shift * 16)) for shift in shifts.values())


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_expected_thresholds_take_two_steps_a_search(corner):
    calls = []
    table = ripple.all_thresholds(expected_column(corner, calls=calls), workers=1, corner=corner)
    assert len(calls) == 2 * len(ripple.LEVELS) * (1 + len(ripple.PHASES_NS))
    assert table == ripple.all_thresholds(expected_column(corner), workers=1)


@pytest.mark.parametrize("moved", [0.27, -0.4, 1.3, -2.9])
@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_stale_expectation_finds_the_same_thresholds(corner, moved):
    shifts = {(4, 50.0): 1.1, (60, 50.0): -0.45}
    step = column(shifts, {level: ripple.EXPECTED[corner][level][0] + moved for level in ripple.LEVELS})
    assert ripple.all_thresholds(step, workers=1, corner=corner) == ripple.all_thresholds(step, workers=1)


def test_every_point_lies_on_the_grid_with_an_expectation():
    calls = []

    def step(level, position, phase):
        calls.append(position)
        return position >= 0.83 + (0.0 if phase is None else 0.51)
    ripple.thresholds(step, 32, corner="ff_hot")
    assert all((x * 16) == pytest.approx(round(x * 16)) for x in calls)


@pytest.mark.parametrize("shifts, quiet", [({(32, 50.0): 2.2}, QUIET), ({(4, 50.0): -2.2}, QUIET),
                                           ({}, {4: 0.0, 32: 4.2, 60: 0.0}), ({}, {4: -4.1, 32: 0.0, 60: 0.0})])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_threshold_beyond_its_span_fails_with_an_expectation(shifts, quiet, corner):
    calls = []

    def step(level, position, phase):
        calls.append((level, phase, position))
        return column(shifts, quiet)(level, position, phase)
    with pytest.raises(search.BracketError):
        {level: ripple.thresholds(step, level, corner=corner) for level in ripple.LEVELS}
    assert all(abs(position) <= ripple.QUIET_SPAN_LSB for _, phase, position in calls if phase is None)


def test_expected_start_is_the_grid_point_above_the_printed_threshold(monkeypatch):
    monkeypatch.setitem(ripple.EXPECTED, "ss_cold", {60: (0.7812, {50.0: 0.5625})})
    assert ripple.expected_quiet("ss_cold", 60) == pytest.approx(0.8125)
    assert ripple.expected_shift("ss_cold", 60, 50.0) == pytest.approx(0.5625)
    assert ripple.expected_quiet("other", 60) is None and ripple.expected_shift("tt", 4, 12.5) is None


def test_expectation_beyond_the_span_starts_at_its_end(monkeypatch):
    monkeypatch.setitem(ripple.EXPECTED, "far", {32: (5.0312, {50.0: 3.0})})
    calls = []

    def step(level, position, phase):
        calls.append(position)
        return position >= 3.7 + (0.0 if phase is None else 1.9)
    found = ripple.thresholds(step, 32, corner="far")
    assert found[None] == pytest.approx((3.6875, 3.75))
    assert found[50.0] == pytest.approx((5.5625, 5.625))
    assert calls[0] == 4.0


# STEPS

@pytest.mark.parametrize("level, bit", [(4, 2), (8, 3), (32, 5), (56, 3), (60, 2), (1, 0), (48, 4)])
def test_deciding_bit(level, bit):
    assert ripple.deciding_bit(level) == bit


@pytest.mark.parametrize("level, bits, expected", [
    (60, {5: True, 4: True, 3: True, 2: True}, True),
    (60, {5: True, 4: True, 3: True, 2: False}, False),
    (60, {5: True, 4: True, 3: False, 2: True}, False),   # 56 went the other way: trial 52 kept
    (4, {5: False, 4: False, 3: True, 2: False}, True),    # 8 kept: the code is above 4 whatever d2 says
    (4, {5: False, 4: False, 3: False, 2: True}, True),
    (4, {5: False, 4: False, 3: False, 2: False}, False),
    (32, {5: True}, True),
    (32, {5: False}, False),
])
def test_code_reaches_the_level_only_with_every_decided_bit(level, bits, expected):
    assert ripple.at_or_above(bits, level) is expected


def test_missing_bit_fails():
    with pytest.raises(ValueError):
        ripple.at_or_above({5: True, 4: True, 2: True}, 60)


@pytest.mark.parametrize("level", [0, 64, -8])
def test_level_without_a_threshold_fails(level):
    with pytest.raises(ValueError):
        ripple.deciding_bit(level)


def test_reads_follow_the_decision_of_the_deciding_bit():
    assert ripple.read_ns(32) == pytest.approx(offset.msb_read_ns(0))
    assert ripple.read_ns(8) - ripple.read_ns(32) == pytest.approx(2 * ripple.CYCLE_NS)
    assert ripple.read_ns(60) - ripple.read_ns(32) == pytest.approx(3 * ripple.CYCLE_NS)
    assert ripple.read_ns(4) == pytest.approx(ripple.read_ns(60))


def test_levels_reach_both_ends_of_the_input_range():
    for level in ripple.LEVELS:
        _, _, inputs = ripple.vector(level, 0.0)
        assert transfer.INPUT_LOW <= inputs[0] <= transfer.INPUT_HIGH
    assert min(ripple.LEVELS) <= 4 and max(ripple.LEVELS) >= 60


def test_vector_lands_on_its_code():
    name, weights, inputs = ripple.vector(32, 0.125)
    volts = transfer.ideal_sum(weights, inputs, 1.0, 20.0)
    assert transfer.analog_code(volts) == pytest.approx(32.125)


def points(text):
    words = text.split("(")[1].rstrip(")\n").split()
    return [float(word.rstrip("n")) for word in words[0::2]], [float(word) for word in words[1::2]]


@pytest.mark.parametrize("phase", ripple.PHASES_NS)
def test_wave_is_fifty_millivolts_for_half_a_frame_from_its_phase(phase):
    times, values = points(ripple.wave_source(phase))
    assert max(values) == pytest.approx(0.05)
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    rise = times[values.index(0.05) - 1]
    fall = times[len(values) - 1 - values[::-1].index(0.05)]
    assert rise == pytest.approx(directed.frame_start_ns(0) + phase)
    assert fall - rise == pytest.approx(directed.FRAME_NS / 2)
    assert times[values.index(0.05)] - rise == pytest.approx(1.0)


def test_phase_puts_an_edge_on_the_transfer_opening():
    assert [phase % directed.FRAME_NS for phase in ripple.PHASES_NS] == [8 * ripple.CYCLE_NS]


def test_quiet_source_is_zero():
    assert ripple.wave_source(None) == "vripple vdda_source vdda_supply 0\n"


def test_bench_refuses_to_run_without_models(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ripple.main(["--folder", str(tmp_path)]) == 1

