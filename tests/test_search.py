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
