import pytest

from luzsum import offset, transfer


@pytest.mark.parametrize("true", [0.73, -1.41, 0.0])
def test_bisection_finds_a_known_transition(true):
    found = offset.search(lambda lsb: lsb >= true)
    assert abs(found - true) <= 2 * offset.SPAN_LSB / 2 ** offset.STEPS / 2 + 1e-12


def test_transition_beyond_the_span_lands_on_its_edge():
    assert offset.search(lambda lsb: lsb >= 7.0) > offset.SPAN_LSB * 0.9
    assert offset.search(lambda lsb: lsb >= -7.0) < -offset.SPAN_LSB * 0.9


def test_input_and_offset_are_inverse():
    for lsb in (-2.0, 0.0, 0.37, 2.5):
        assert offset.offset_of(offset.input_for(lsb)) == pytest.approx(lsb)
    # one LSB at the summing node is 21 LSB at the single weighted input
    assert offset.input_for(1.0) - offset.input_for(0.0) == pytest.approx(21 * transfer.LSB)
    assert offset.input_for(0.0) == pytest.approx(1.0)


def test_offset_search_refuses_to_run_without_models(tmp_path):
    assert offset.main(["--folder", str(tmp_path), "--header", "", "--netlist", ""]) == 1
