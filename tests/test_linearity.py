import math

import numpy as np
import pytest

from luzsum import linearity, transfer

UNIT = 99.4e-15


@pytest.fixture(scope="module")
def spread():
    return np.random.default_rng(3).uniform(3.6, 60.4, 200_000)


def test_ideal_quantiser_has_no_inl_or_dnl(spread):
    inl, dnl = linearity.inl_dnl(linearity.transitions(spread, np.floor(spread)))
    assert max(abs(value) for value in inl.values()) < 0.01
    assert max(abs(value) for value in dnl.values()) < 0.02
    assert min(inl) == 5 and max(inl) == 59


@pytest.mark.parametrize("shift", [0.4, -0.7])
def test_shifted_transitions_read_as_inl_of_their_sign(spread, shift):
    inl, dnl = linearity.inl_dnl(linearity.transitions(spread, np.floor(spread - shift)))
    assert np.median(list(inl.values())) == pytest.approx(shift, abs=0.01)
    assert max(abs(value) for value in dnl.values()) < 0.02


def test_wide_code_reads_as_positive_dnl(spread):
    codes = np.floor(spread)
    codes[(spread >= 30.0) & (spread < 30.5)] = 29      # transition 30 moved up by half an LSB
    inl, dnl = linearity.inl_dnl(linearity.transitions(spread, codes))
    assert inl[30] == pytest.approx(0.5, abs=0.01)
    assert dnl[29] == pytest.approx(0.5, abs=0.02)
    assert dnl[30] == pytest.approx(-0.5, abs=0.02)


def test_sndr_of_an_ideal_quantiser(spread):
    # Uniform codes over a span of S LSB about mid-scale give S^2/12 against 1/12.
    centred = spread - spread.mean() + linearity.MIDDLE_CODE
    assert linearity.sndr_db(centred, np.floor(centred)) == pytest.approx(20 * math.log10(56.8), abs=0.1)


def test_sndr_falls_by_the_error_power(spread):
    # One code high, the error spreads over 0.5 to 1.5 LSB: 13/12 against 1/12.
    ideal = linearity.sndr_db(spread, np.floor(spread))
    one_off = linearity.sndr_db(spread, np.floor(spread) + 1)
    assert one_off == pytest.approx(ideal - 10 * math.log10(13), abs=0.1)


def test_too_few_frames_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.transitions(np.linspace(4, 60, 999), np.floor(np.linspace(4, 60, 999)))
    with pytest.raises(linearity.LinearityError):
        linearity.transitions(np.linspace(4, 60, 2000), np.zeros(1999))


def test_random_vectors_are_seeded_and_span_the_range():
    first = linearity.random_vectors(3000, 5)
    assert first == linearity.random_vectors(3000, 5)
    assert first != linearity.random_vectors(3000, 6)
    x = linearity.ideal_codes(first, UNIT, 20 * UNIT)
    assert x.min() < 5 and x.max() > 59
    assert all(transfer.INPUT_LOW <= volts <= transfer.INPUT_HIGH for _, _, inputs in first for volts in inputs)
    counts, _ = np.histogram(x, np.linspace(3.6, 60.4, 9))
    assert counts.min() > 0.7 * counts.mean()


def test_missing_run_fails(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.run_facts(tmp_path, "tt")
