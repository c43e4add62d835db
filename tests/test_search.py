import pytest

from luzsum import search


def turning_at(true, calls):
    def step(x):
        calls.append(x)
        return x >= true
    return step


@pytest.mark.parametrize("true", [0.03, -0.03, 0.9, 1.0, 1.01, -3.99, 3.7])
def test_interval_holds_the_turn_and_is_narrow(true):
    calls = []
    low, high = search.turn(turning_at(true, calls), 0.0, 1.0, 4.0, 1 / 16)
    assert low < true <= high
    assert high - low == pytest.approx(1 / 16)


def test_every_point_lies_on_the_grid():
    calls = []
    search.turn(turning_at(0.77, calls), 0.0, 1.0, 4.0, 1 / 16)
    assert all((x * 16) == pytest.approx(round(x * 16)) for x in calls)


def test_bracket_doubles_outward_from_the_start():
    calls = []
    assert search.bracket(turning_at(-2.5, calls), 0.0, 1.0, 4.0) == (-4.0, -2.0)
    assert calls == [0.0, -1.0, -2.0, -4.0]


@pytest.mark.parametrize("true", [4.01, -4.01, 9.0])
def test_turn_beyond_the_span_fails(true):
    with pytest.raises(search.BracketError):
        search.turn(turning_at(true, []), 0.0, 1.0, 4.0, 1 / 16)


def test_decision_that_never_changes_fails():
    with pytest.raises(search.BracketError):
        search.turn(lambda x: True, 0.0, 1.0, 4.0, 1 / 16)


def test_subtracted_intervals_are_within_one_grid_step():
    for quiet, shaken in [(0.31, 0.52), (-1.06, -0.84), (0.5, 0.5), (0.01, 0.0)]:
        first = search.turn(turning_at(quiet, []), 0.0, 1.0, 4.0, 1 / 16)
        second = search.turn(turning_at(shaken, []), first[1], 1 / 16, 2.0, 1 / 16)
        assert abs((second[0] - first[0]) - (shaken - quiet)) < 1 / 16


# EXPECTED START

@pytest.mark.parametrize("true", [0.77, -0.02, 1.4, -3.1])
@pytest.mark.parametrize("start", [0.75, 1.5, -1.0, 2.8125])
def test_start_far_from_the_turn_finds_the_same_grid_interval(true, start):
    plain = search.turn(turning_at(true, []), 0.0, 1.0, 4.0, 1 / 16)
    calls = []
    found = search.turn(turning_at(true, calls), start, 1 / 16, 4.0, 1 / 16, limits=(-4.0, 4.0))
    assert found == pytest.approx(plain)
    assert all((x * 16) == pytest.approx(round(x * 16)) for x in calls)
    assert all(-4.0 <= x <= 4.0 for x in calls)


def test_turn_beside_the_start_takes_two_steps():
    for true in (0.7, 0.76):
        calls = []
        assert search.turn(turning_at(true, calls), 0.75, 1 / 16, 4.0, 1 / 16, limits=(-4.0, 4.0)) == \
            pytest.approx((0.6875, 0.75) if true <= 0.75 else (0.75, 0.8125))
        assert len(calls) == 2


def test_last_step_lands_on_the_end_of_the_span():
    calls = []
    assert search.bracket(turning_at(3.95, calls), 1.0, 1 / 16, 4.0, limits=(-4.0, 4.0)) == (3.0, 4.0)
    assert calls[-2:] == [3.0, 4.0]


@pytest.mark.parametrize("true", [4.01, -4.01, 9.0])
@pytest.mark.parametrize("start", [3.5, -3.5, 0.0])
def test_turn_beyond_the_span_fails_from_any_start(true, start):
    calls = []
    with pytest.raises(search.BracketError):
        search.turn(turning_at(true, calls), start, 1 / 16, 4.0, 1 / 16, limits=(-4.0, 4.0))
    assert max(abs(x) for x in calls) == 4.0


def test_start_outside_the_span_fails():
    with pytest.raises(ValueError):
        search.turn(turning_at(0.0, []), 4.5, 1 / 16, 4.0, 1 / 16, limits=(-4.0, 4.0))


def test_uneven_interval_is_split_on_the_grid():
    calls = []
    assert search.narrow(turning_at(0.3, calls), 0.0, 0.75, 1 / 16) == pytest.approx((0.25, 0.3125))
    assert all((x * 16) == pytest.approx(round(x * 16)) for x in calls)
