import math
import re
from pathlib import Path

import numpy as np
import pytest

from luzsum import characterise, directed, model, model_bench, transfer, waves

ROOT = Path(__file__).resolve().parents[1]
VECTORS = directed.read(ROOT / "tests/cases/directed.csv")
UNIT = 99.4e-15
ROWS = directed.ROWS


def parameters(**changes):
    values = {
        "cu": UNIT, "csum": 20 * UNIT, "cx": 37e-15, "cp": 20 * 37e-15, "ron_c": 9.8e3, "ron_t": 9.8e3,
        "t1": 22.9e-9, "t2": 22.9e-9, "q0": -1.04e-15, "q1": 1.17e-15, "qt0": -3.9e-15, "qt1": 3.8e-15,
        "buffer_level0": 0.78, "buffer_level1": 1.0, "buffer_level2": 1.22,
        "buffer_error0": 3.7e-3, "buffer_error1": 1.5e-3, "buffer_error2": -1.1e-3,
        "alpha": 0.912, "g": 0.8, "vreturn": 1.08, "pedestal": 0.44e-3, "vcmp": -1.04e-3,
    }
    return values | changes


def ideal(**changes):
    """A column with no error of its own: matched parasitics, no switch charge, no buffer error."""
    plain = {"q0": 0.0, "q1": 0.0, "qt0": 0.0, "qt1": 0.0, "buffer_error0": 0.0, "buffer_error1": 0.0,
             "buffer_error2": 0.0, "alpha": 1.0, "g": 0.0, "vreturn": transfer.VCM, "pedestal": 0.0, "vcmp": 0.0}
    return parameters(**(plain | changes))


# EQUATIONS
def test_charge_phase_settles_and_injects():
    p = parameters(t1=(model.SOURCE_OHMS + 9.8e3) * UNIT * math.log(2))
    rows = model.charge_phase([1.0, 1.0], [1.4, 1.4], [1, 0], p)
    assert rows[0] == pytest.approx(1.2 + (-1.04e-15 + 1.17e-15 * 1.4) / UNIT, abs=1e-12)
    assert rows[1] == 1.0


def test_matched_parasitics_give_the_ideal_sum():
    p = ideal()
    for volts in (0.5, 0.8, 1.3, 1.5):
        found, _ = model.transfer_phase([volts] * ROWS, [1] * ROWS, p)
        assert found == pytest.approx(transfer.ideal_sum([1] * ROWS, [volts] * ROWS, UNIT, 20 * UNIT), abs=1e-9)


def test_transfer_charge_lowers_the_sum_by_its_share():
    p = ideal(qt0=2e-15)
    total = 20 * (UNIT + 37e-15) + 4 * (UNIT + 37e-15)
    plain, _ = model.transfer_phase([1.2] * 4 + [1.0] * 12, [1] * 4 + [0] * 12, ideal())
    found, _ = model.transfer_phase([1.2] * 4 + [1.0] * 12, [1] * 4 + [0] * 12, p)
    assert plain - found == pytest.approx(4 * 2e-15 / total, rel=1e-6)


def test_unweighted_frame_leaves_the_sum_at_vcm():
    rows = [0.6] * ROWS
    found, after = model.transfer_phase(rows, [0] * ROWS, parameters())
    assert found == transfer.VCM and after == rows


def test_buffer_error_is_interpolated_between_levels():
    p = parameters()
    assert model.buffer_error(0.89, p) == pytest.approx((3.7e-3 + 1.5e-3) / 2)
    assert model.buffer_error(1.22, p) == pytest.approx(-1.1e-3)
    assert model.buffer_error(1.33, p) == pytest.approx(-1.1e-3 - 2.6e-3 / 2)


@pytest.mark.parametrize("code", [0, 3, 31, 32, 47, 60, 63])
def test_ideal_readout_gives_the_bin(code):
    buffered = transfer.VREFN + (code + 0.3) * transfer.LSB
    assert model.convert(buffered, ideal()) == code


def test_comparator_offset_moves_the_code_its_way():
    buffered = transfer.VREFN + 32.05 * transfer.LSB
    assert model.convert(buffered, ideal()) == 32
    # A trip 0.1 LSB above zero at the top plate needs the trial 0.1 LSB further above the sample to clear.
    assert model.convert(buffered, ideal(vcmp=0.1 * transfer.LSB)) == 32
    assert model.convert(buffered, ideal(vcmp=-0.1 * transfer.LSB)) == 31


@pytest.mark.parametrize("g, code", [(0.0, 52), (0.75, 53), (-0.75, 52), (1.5, 53)])
def test_gain_unit_scales_the_input_from_vcm(g, code):
    # 20.9 LSB above vcm reads 20.9 (1 + g/64) LSB: 21.145 with g = 0.75, 20.655 with g = -0.75
    buffered = transfer.VCM + 20.9 * transfer.LSB
    assert model.convert(buffered, ideal(g=g)) == code
    expected = -(1 + g / 64) * 20.9 * transfer.LSB
    assert model.top_minus_replica(32, buffered, ideal(g=g, alpha=0.9)) == pytest.approx(0.9 * expected, rel=1e-12)


@pytest.mark.parametrize("vreturn, code", [(transfer.VCM + 8e-3, 31), (transfer.VCM - 8e-3, 32), (transfer.VCM, 32)])
def test_gain_unit_return_shifts_the_sample(vreturn, code):
    # g = 0.8 units returned 8 mV above vcm lower the sampled level by 0.1 mV
    assert model.top_minus_replica(32, transfer.VCM, ideal(g=0.8, vreturn=vreturn)) == pytest.approx(
        0.8 / 64 * (vreturn - transfer.VCM), abs=1e-15)
    assert model.convert(transfer.VCM, ideal(g=0.8, vreturn=vreturn)) == code


def test_gain_unit_leaves_vcm_where_it_is():
    assert model.top_minus_replica(32, transfer.VCM, ideal(g=0.75, pedestal=0.3e-3)) == pytest.approx(0.3e-3, abs=1e-15)
    below = transfer.VCM - 10.4 * transfer.LSB
    assert model.convert(below, ideal(g=0.75)) == 21      # 32 - 10.52
    assert model.convert(below, ideal(g=-0.75)) == 21     # 32 - 10.28
    assert model.convert(below, ideal(g=3.0)) == 21       # 32 - 10.89
    assert model.convert(below, ideal(g=4.0)) == 20       # 32 - 11.05


# LEVEL SEEN BY THE CONVERTER
@pytest.mark.parametrize("x", [3.3, 31.05, 35.3, 59.9, 62.5])
def test_converter_level_is_the_input_in_lsb(x):
    p = ideal(alpha=0.9)
    buffered = transfer.VREFN + x * transfer.LSB
    code = model.convert(buffered, p)
    residual = model.top_minus_replica(model.last_trial(code), buffered, p)
    assert code == int(x)
    assert model.converter_level(code, residual, p) == pytest.approx(x, abs=1e-9)


def test_converter_level_counts_pedestal_and_trip():
    # A trip 0.2 LSB above the pedestal reads every input 0.2 LSB higher, and alpha 0.9 scales the residual back.
    p = ideal(alpha=0.9, pedestal=0.5e-3, vcmp=0.5e-3 + 0.9 * 0.2 * transfer.LSB)
    assert model.converter_level(35, 0.9 * -0.3 * transfer.LSB + 0.5e-3, p) == pytest.approx(35.5, abs=1e-9)
    assert model.converter_level(34, 0.9 * -0.3 * transfer.LSB + 0.5e-3, p) == pytest.approx(35.5, abs=1e-9)
    assert model.converter_level(36, 0.9 * 0.7 * transfer.LSB + 0.5e-3, p) == pytest.approx(36.5, abs=1e-9)
    buffered = transfer.VREFN + 35.3 * transfer.LSB
    code = model.convert(buffered, p)
    assert code == 35
    assert model.converter_level(code, model.top_minus_replica(35, buffered, p), p) == pytest.approx(35.5, abs=1e-9)


def test_level_mismatch_across_different_codes():
    # model at code 35 with 0.3 LSB of residual, column at code 36 with 0.7 LSB: levels 35.3 and 36.3
    p = ideal(alpha=0.9)
    ours = model.converter_level(35, -0.3 * 0.9 * transfer.LSB, p)
    theirs = model.converter_level(36, 0.7 * 0.9 * transfer.LSB, p)
    assert (ours, theirs) == (pytest.approx(35.3), pytest.approx(36.3))
    assert model.level_mismatch([0.0, ours], [5.0, theirs]) == (pytest.approx(1.0), 1)


@pytest.mark.parametrize("ours, theirs", [([9.0, 35.3, 20.1, 41.0], [0.0, 35.2, 20.55, 41.0]),
                                          ([0.0, 35.2, 20.55, 41.0], [9.0, 35.3, 20.1, 41.0])])
def test_level_mismatch_in_both_directions(ours, theirs):
    found, frame = model.level_mismatch(ours, theirs)
    assert (found, frame) == (pytest.approx(0.45), 2)
    with pytest.raises(ValueError):
        model.level_mismatch(ours, theirs[:2])


# ICARUS
@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model") / "column_model.vvp")


def test_systemverilog_model_matches_its_equations(program, tmp_path):
    p = parameters()
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, p, "test")
    found = model.run(program, path, VECTORS, tmp_path, residuals=True)
    expected = model.frames(VECTORS, p)
    assert [code for code, *_ in found] == [code for code, *_ in expected]
    for (_, volts, buffered, residual), (_, want, want_buffered, want_residual) in zip(found, expected):
        assert volts == pytest.approx(want, abs=1e-8)
        assert buffered == pytest.approx(want_buffered, abs=1e-8)
        assert residual == pytest.approx(want_residual, abs=1e-8)
    assert [len(record) for record in model.run(program, path, VECTORS, tmp_path)] == [3] * len(VECTORS)


def test_systemverilog_gain_unit_moves_the_code(program, tmp_path):
    # one weight at 1.5 V puts the buffer at x = 35.05, 3.05 LSB above vcm: g = 64 reads it at 38.1
    frame = [VECTORS[0], ("one_weight", [1] + [0] * (ROWS - 1), [1.5] + [1.0] * (ROWS - 1))]
    codes = {}
    for g in (0.0, 64.0):
        path = tmp_path / f"parameters_{g:g}.txt"
        model.write_parameters(path, ideal(g=g), "test")
        codes[g] = model.run(program, path, frame, tmp_path)[1][0]
    assert (codes[0.0], codes[64.0]) == (35, 38)


def test_ideal_systemverilog_model_reads_the_ideal_bins(program, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, ideal(), "test")
    codes = [code for code, _, _ in model.run(program, path, VECTORS, tmp_path)]
    errors = model.code_errors(codes, VECTORS, UNIT, 20 * UNIT)
    assert max(errors[1:]) <= 0.5 + 1e-9


def test_systemverilog_model_fails_on_a_missing_parameter(program, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters(), "test")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("vcmp")) + "\n")
    with pytest.raises(model.ModelError):
        model.run(program, path, VECTORS, tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("alpha ", "alpha x"),
    lambda text: text.replace("\ng ", "\ng x"),
    lambda text: text.replace("\ng ", "\n# g "),
    lambda text: re.sub(r"(?m)^g .*$", "g -64.75", text),
])
def test_systemverilog_model_fails_on_a_garbled_value(program, tmp_path, damage):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters(), "test")
    path.write_text(damage(path.read_text()))
    with pytest.raises(model.ModelError):
        model.run(program, path, VECTORS, tmp_path)


def test_systemverilog_model_fails_without_its_parameter_file(program, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(program, tmp_path / "absent.txt", VECTORS, tmp_path)


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters(), "first line\nsecond line")
    assert model.read_parameters(path) == pytest.approx(parameters(), rel=1e-8)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("cx ", "# cx "),
    lambda text: text.replace("q1 ", "q1 many "),
    lambda text: text.replace("alpha 9", "alpha nine"),
    lambda text: text + "alpha 0.9\n",
    lambda text: text + "gain 0.9\n",
    lambda text: text.replace("ron_t 9", "ron_t -9"),
    lambda text: text.replace("buffer_level2 1", "buffer_level2 0"),
    lambda text: text.replace("\ng ", "\n# g "),
    lambda text: re.sub(r"(?m)^g .*$", "g -64.75", text),
    lambda text: re.sub(r"(?m)^g .*$", "g seven", text),
    lambda text: "",
])
def test_damaged_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters(), "test")
    path.write_text(damage(path.read_text()))
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.read_parameters(tmp_path / "absent.txt")


def test_bench_output_must_hold_every_frame():
    line = "frame {} code 5 valid 1 sum 1.0 buffered 1.0 residual -0.002"
    assert model.parse_frames("\n".join(line.format(frame) for frame in range(3)), 3) == [(5, 1.0, 1.0, -0.002)] * 3
    with pytest.raises(model.ModelError):
        model.parse_frames("\n".join(line.format(frame).replace(" residual -0.002", "") for frame in range(3)), 3)
    with pytest.raises(model.ModelError):
        model.parse_frames("\n".join(line.format(frame).replace("-0.002", "-0.0.2") for frame in range(3)), 3)
    with pytest.raises(model.ModelError):
        model.parse_frames("\n".join(line.format(frame) for frame in range(2)), 3)
    with pytest.raises(model.ModelError):
        model.parse_frames("\n".join(line.format(frame).replace("valid 1", "valid 0") for frame in range(3)), 3)


# WORST FRAMES
@pytest.mark.parametrize("values, expected", [
    ([9.0, 0.2, 1.7, 0.4], (1.7, 2)),
    ([9.0, 0.4, 0.2, 1.7], (1.7, 3)),
    ([9.0, 1.7, 0.4, 0.2], (1.7, 1)),
])
def test_worst_frame_in_any_order(values, expected):
    assert model.worst(values) == expected


@pytest.mark.parametrize("ours, theirs", [([5, 30, 31, 40], [6, 30, 33, 40]), ([5, 30, 33, 40], [6, 30, 31, 40])])
def test_code_mismatch_in_both_directions(ours, theirs):
    assert model.mismatch(ours, theirs) == (2, 2)


def test_mismatch_needs_equal_frames():
    with pytest.raises(ValueError):
        model.mismatch([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        model.worst([0.5])


# CHARACTERISATION FITS
def frame_records(p, levels=(0.505, 1.0, 1.495)):
    records = []
    for level in levels:
        before = [level] * ROWS
        after = model.charge_phase([level] * ROWS, [level] * ROWS, [1] * ROWS, p)
        volts, _ = model.transfer_phase(after, [1] * ROWS, p)
        records.append({"weights": [1] * ROWS, "inputs": [level] * ROWS, "before": before, "after": after,
                        "sum": volts, "buffered": volts + model.buffer_error(volts, p)})
    return records


def test_injection_fit_known_answer():
    p = parameters()
    q0, q1 = characterise.injection(frame_records(p), UNIT)
    assert q0 == pytest.approx(p["q0"], rel=1e-6)
    assert q1 == pytest.approx(p["q1"], rel=1e-6)


def test_transfer_charge_fit_known_answer():
    p = parameters()
    qt0, qt1 = characterise.transfer_charge(frame_records(p), p)
    assert qt0 == pytest.approx(p["qt0"], rel=1e-3)
    assert qt1 == pytest.approx(p["qt1"], rel=1e-3)


def test_buffer_error_is_output_minus_input():
    p = parameters()
    found = characterise.buffer_error(frame_records(p)[::-1])
    assert [level for level, _ in found] == sorted(level for level, _ in found)
    assert found[0][1] == pytest.approx(model.buffer_error(found[0][0], p))
    assert found[0][1] > 0 > found[-1][1]


def test_line_needs_two_levels():
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_line([1.0, 1.0], [2.0, 3.0])


@pytest.mark.parametrize("order", [1, -1])
def test_switch_resistance_is_the_worst_level(order):
    table = {"charge_ohms": np.array([8e3, 9.8e3, 7e3])[::order], "transfer_ohms": np.array([9e3, 6e3, 9.5e3])[::order]}
    assert characterise.switch_resistance(table) == (9.8e3, 9.5e3)


def test_reversed_switch_sense_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.switch_resistance({"charge_ohms": np.array([-8e3, -9e3]), "transfer_ohms": np.array([9e3, 9e3])})


def comparator_stub(alpha, pedestal, vcmp, g=0.0):
    def simulate(offset_mv, trial):
        difference = alpha * ((trial - 32) * transfer.LSB - (1 + g / 64) * offset_mv / 1000) + pedestal
        return difference, difference > vcmp
    return simulate


@pytest.mark.parametrize("pedestal, vcmp, g", [(0.44e-3, -1.04e-3, 0.0), (-0.3e-3, 0.8e-3, 0.75), (0.0, 0.0, -0.75), (0.0, 0.0, 2.0)])
def test_comparator_search_known_answer(pedestal, vcmp, g):
    alpha, found_g, found_pedestal, found_vcmp = characterise.search_comparator(comparator_stub(0.912, pedestal, vcmp, g), log=lambda _: None)
    assert alpha == pytest.approx(0.912, rel=1e-6)
    assert found_g == pytest.approx(g, abs=1e-6)
    assert found_pedestal == pytest.approx(pedestal, abs=1e-9)
    assert found_vcmp == pytest.approx(vcmp, abs=0.912 * (1 + g / 64) * characterise.SEARCH_WIDTH_MV / 2000 + 1e-12)


STEP = characterise.ALPHA_STEP_LSB * transfer.LSB


@pytest.mark.parametrize("slope, msb, trial, expected", [
    (0.912, 0.4e-3, 0.4e-3 + 0.912 * STEP, (0.912, 0.0)),
    (0.912 * (1 + 0.75 / 64), 0.4e-3, 0.4e-3 + 0.912 * STEP, (0.912, 0.75)),
    (0.912, -1e-3, -1e-3 + 0.912 / (1 + 0.75 / 64) * STEP, (0.912 / (1 + 0.75 / 64), 0.75)),
    (0.912, 0.0, 0.912 * (1 + 0.75 / 64) * STEP, (0.912 * (1 + 0.75 / 64), -64 * 0.75 / 64.75)),
])
def test_gain_units_known_answer(slope, msb, trial, expected):
    alpha, g = characterise.gain_units(slope, msb, trial)
    assert alpha == pytest.approx(expected[0], rel=1e-9)
    assert g == pytest.approx(expected[1], abs=1e-9)


@pytest.mark.parametrize("msb, trial", [
    (0.4e-3 + 0.912 * STEP, 0.4e-3),                   # trials swapped
    (0.4e-3, 0.4e-3 + 0.912 * transfer.LSB),           # one LSB read where bit 4 moved
    (0.4e-3, 0.4e-3 + 0.912 * 1.2 * STEP),             # g of -10.7 units
])
def test_gain_units_garbled_fails(msb, trial):
    with pytest.raises(characterise.CharacterisationError):
        characterise.gain_units(0.912, msb, trial)


def test_comparator_with_reversed_inputs_fails():
    def reversed_inputs(offset_mv, trial):
        difference = 0.912 * ((trial - 32) * transfer.LSB + offset_mv / 1000)
        return difference, difference > 0
    with pytest.raises(characterise.CharacterisationError):
        characterise.search_comparator(reversed_inputs, log=lambda _: None)


def test_comparator_trip_beyond_the_span_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.search_comparator(comparator_stub(0.912, 0.0, -20e-3), log=lambda _: None)


def test_column_case_sets_the_trial_code():
    plain = characterise.column_case()
    assert plain == (characterise.BENCH / "comparator_column.sp").read_text()
    both = characterise.column_case(characterise.ALPHA_TRIAL)
    [line] = [line for line in both.splitlines() if line.startswith("xcdac")]
    assert line.split()[6:12] == ["low", "low", "low", "low", "msb", "msb"]
    assert both.replace(line, "") == plain.replace([each for each in plain.splitlines() if each.startswith("xcdac")][0], "")
    with pytest.raises(characterise.CharacterisationError):
        characterise.column_case(31)


def test_column_case_fails_on_a_changed_bench(monkeypatch, tmp_path):
    (tmp_path / "comparator_column.sp").write_text("xcdac buffered vcm vrefp vrefn track low low low low msb msb top replica vdda 0 cdac\n")
    monkeypatch.setattr(characterise, "BENCH", tmp_path)
    with pytest.raises(characterise.CharacterisationError):
        characterise.column_case()
    (tmp_path / "comparator_column.sp").write_text("* no CDAC\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.column_case()


def test_comparator_between_levels_fails():
    time = np.linspace(0, characterise.DECISION_EDGE_NS + characterise.DECISION_READ_NS, 50) * 1e-9
    wave = {"time": time, "difference": np.zeros_like(time), "decision": np.full_like(time, 0.9), "supply": np.full_like(time, 1.8)}
    with pytest.raises(characterise.CharacterisationError):
        characterise.comparator_step(wave)


# FRAMES WAVEFORM
def frames_wave(records, step_ns=0.05):
    """The frames deck's waveform: phases of the frame timing, each row stepping when phi1 opens."""
    frames = len(records)
    time = np.arange(0.0, directed.frame_start_ns(frames) + 1.0, step_ns) * 1e-9
    wave = {name: np.zeros_like(time) for name in characterise.FRAME_SIGNALS}
    wave["time"] = time
    wave["sum"][:] = transfer.VCM
    wave["buffered"][:] = transfer.VCM
    for frame, record in enumerate(records):
        start = directed.frame_start_ns(frame) * 1e-9
        during = lambda low, high: (time >= start + low * 1e-9) & (time < start + high * 1e-9)
        wave["phi1"][during(3, 26)] = 1.8
        wave["phi2"][during(28, 51)] = 1.8
        wave["track"][during(7.2, 57.2)] = 1.8
        for row in range(ROWS):
            wave[f"row{row}"][during(3, 26)] = record["before"][row]
            wave[f"row{row}"][during(26, 100)] = record["after"][row]
        wave["sum"][during(51, 100)] = record["sum"]
        wave["buffered"][during(51, 100)] = record["buffered"]
    return wave


def test_frames_measure_known_answer():
    p = parameters()
    records = frame_records(p)
    vectors = [("frame", record["weights"], record["inputs"]) for record in records]
    found = characterise.measure_frames(frames_wave(records), vectors)
    for got, want in zip(found, records):
        assert got["after"][3] - got["before"][3] == pytest.approx(want["after"][3] - want["before"][3], abs=1e-9)
        assert got["buffered"] - got["sum"] == pytest.approx(want["buffered"] - want["sum"], abs=1e-9)
        assert got["t1"] == pytest.approx(23e-9, abs=0.06e-9)
    assert characterise.injection(found, UNIT) == pytest.approx((p["q0"], p["q1"]), rel=1e-4)


def test_return_level_is_read_at_the_decisions_of_complete_frames():
    records = frame_records(parameters())
    vectors = [("frame", record["weights"], record["inputs"]) for record in records]
    wave = frames_wave(records)
    wave["mirror"][:] = 1.08
    # a 50 mV bump between the decision edges must not be read
    start = directed.frame_start_ns(0) * 1e-9
    wave["mirror"][(wave["time"] > start + 64e-9) & (wave["time"] < start + 90e-9)] = 1.13
    found = characterise.measure_frames(wave, vectors)
    assert [len(record["returns"]) for record in found] == [2] * (len(found) - 1) + [0]
    assert characterise.return_level(found) == pytest.approx(1.08, abs=1e-12)


@pytest.mark.parametrize("reads, level", [([[1.0, 1.2], []], 1.1), ([[1.2], [1.0, 1.0, 1.0]], 1.05)])
def test_return_level_is_the_mean_of_the_reads(reads, level):
    assert characterise.return_level([{"returns": each} for each in reads]) == pytest.approx(level)


def test_return_level_without_a_read_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.return_level([{"returns": []}, {"returns": []}])


def test_frames_measure_needs_every_sample():
    records = frame_records(parameters())
    vectors = [("frame", record["weights"], record["inputs"]) for record in records]
    with pytest.raises(characterise.CharacterisationError):
        characterise.measure_frames(frames_wave(records[:2]), vectors)


def test_table_reader_fails_on_missing_and_garbled_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep level charge_ohms\n0.5 0.5 9000\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(path, ["level", "transfer_ohms"])
    path.write_text("v-sweep level charge_ohms\n0.5 0.5 nine\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(path, ["level"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(tmp_path / "absent.txt", ["level"])


def test_row_node_follows_the_netlist():
    assert characterise.row_node(".subckt mac_row in w\n", "xcore", 3) == "xcore.xrow3.x"
    assert characterise.row_node("X1 xrow3_x vss cap\n", "xcore", 3) == "xcore.xrow3_x"
    with pytest.raises(characterise.CharacterisationError):
        characterise.row_node("X1 a b cap\n", "xcore", 3)


def test_windows_rise_and_fall_on_the_logic_edges():
    text = characterise.window(2, (1, 9))
    points = [float(value[:-1]) for value in text[4:-1].split()[0::2]]
    assert points == sorted(points)
    first = directed.frame_start_ns(0) + characterise.CYCLE_NS + characterise.LOGIC_DELAY_NS
    assert points[1] == pytest.approx(first)
    assert points[3] == pytest.approx(first + 8 * characterise.CYCLE_NS)


def test_bench_without_a_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main(["--folder", str(tmp_path)]) == 1


# COLUMN'S LAST TRIAL
def test_column_difference_is_read_before_the_last_decision():
    # top rises 1 mV a ns and replica stays, so the value read gives the instant: 0.1 ns before
    # the edge of cycle 15 starts, 14.05 + 93.75 - 0.05 - 0.1 = 107.65 ns in frame 0
    time = np.arange(0.0, directed.frame_start_ns(2), 0.05) * 1e-9
    wave = {"time": time, model_bench.TOP: 0.5 + time * 1e6, model_bench.REPLICA: np.full_like(time, 0.5)}
    found = model_bench.column_differences(wave, 2)
    assert found[0] == pytest.approx(107.65e-3, abs=1e-6)
    assert found[1] == pytest.approx(207.65e-3, abs=1e-6)
    swapped = {"time": time, model_bench.TOP: wave[model_bench.REPLICA], model_bench.REPLICA: wave[model_bench.TOP]}
    assert model_bench.column_differences(swapped, 2)[0] == pytest.approx(-107.65e-3, abs=1e-6)


def test_column_difference_needs_the_last_trial_in_the_run():
    time = np.arange(0.0, directed.frame_start_ns(1) + 90.0, 0.05) * 1e-9
    wave = {"time": time, model_bench.TOP: np.ones_like(time), model_bench.REPLICA: np.ones_like(time)}
    assert model_bench.column_differences(wave, 1) == [0.0]
    with pytest.raises(waves.WaveformError):
        model_bench.column_differences(wave, 2)
