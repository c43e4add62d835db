import math
from pathlib import Path

import pytest

from luzsum import column, directed, kit, transfer, waves
from tests import column_waves

ROOT = Path(__file__).resolve().parents[1]
VECTORS = directed.read(ROOT / "tests/cases/directed.csv")
UNIT = 99.4e-15
SUMMING = 20 * UNIT
SCALE = transfer.full_scale(16, UNIT, SUMMING)


def measured(path, **changes):
    column_waves.write(path, VECTORS, UNIT, SUMMING, **changes)
    records = column.measure(waves.read(path, column.SIGNALS), VECTORS, UNIT, SUMMING)
    return records, column.figures(records)


def test_ideal_waveform_gives_no_mac_error(tmp_path):
    records, found = measured(tmp_path / "wave.txt")
    assert found["mac_error_pct"] < 1e-3
    assert found["code_error_lsb"] <= 0.5 + 1e-9
    assert [record["code"] for record in records[1:4]] == [60, 3, 60]


def test_offset_of_one_millivolt_is_its_share_of_full_scale(tmp_path):
    _, found = measured(tmp_path / "wave.txt", offset=1e-3)
    assert found["mac_error_pct"] == pytest.approx(0.1e-3 / SCALE * 1000, rel=0.01)
    assert found["mac_error_pct"] == pytest.approx(0.225, abs=0.005)


@pytest.mark.parametrize("shift, code, error", [(-2, 33, 1.55), (-1, 34, 0.55), (1, 36, 1.45)])
def test_code_error_is_measured_from_the_bin_centre(tmp_path, shift, code, error):
    # frame 8 is one weight at 1.5 V, x = 35.05; code 33 is 2.05 LSB from x itself but 1.55 from its bin centre
    records, found = measured(tmp_path / "wave.txt", code_shift={8: shift})
    assert records[8]["code"] == code
    assert records[8]["code_error_lsb"] == pytest.approx(error, abs=0.01)
    assert found["code_error_lsb"] == pytest.approx(max(error, 0.5), abs=0.06)


def test_phase_timing_is_read_from_the_edges(tmp_path):
    _, found = measured(tmp_path / "wave.txt")
    assert found["phi1_ns"] == pytest.approx(23.0, abs=0.1)
    assert found["phi2_ns"] == pytest.approx(23.0, abs=0.1)
    assert found["dead_time_ns"] == pytest.approx(2.0, abs=0.1)


def test_discarded_frame_does_not_count(tmp_path):
    _, found = measured(tmp_path / "wave.txt", code_shift={0: 5})
    assert found["code_error_lsb"] <= 0.5 + 1e-9


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_frame_is_picked_in_either_order(first, second):
    records = [{"mac_error_pct": 0, "code_error_lsb": 0, "phi1": 1, "phi2": 1, "dead": 1, "all_weights": True}]
    records += [{"mac_error_pct": value, "code_error_lsb": value, "phi1": 23e-9 - value * 1e-9, "phi2": 23e-9, "dead": 2e-9 - value * 1e-9,
                 "all_weights": True} for value in (first, second)]
    found = column.figures(records)
    assert found["mac_error_pct"] == 0.9
    assert found["code_error_lsb"] == 0.9
    assert found["phi1_ns"] == pytest.approx(22.1)
    assert found["dead_time_ns"] == pytest.approx(1.1)
    assert found["all_weights_mac_error_pct"] == 0.9


def test_all_weights_error_leaves_out_partly_weighted_frames(tmp_path):
    records, found = measured(tmp_path / "wave.txt", offset=1e-3)
    assert found["all_weights_mac_error_pct"] == pytest.approx(found["mac_error_pct"], rel=1e-3)
    assert sum(record["all_weights"] for record in records[1:]) == 6


def test_vector_set_without_an_all_weights_frame_fails(tmp_path):
    partial = [vector for vector in VECTORS if not all(vector[1])]
    path = column_waves.write(tmp_path / "wave.txt", partial, UNIT, SUMMING)
    records = column.measure(waves.read(path, column.SIGNALS), partial, UNIT, SUMMING)
    with pytest.raises(column.VectorSetError):
        column.figures(records)


def test_post_exits_nonzero_without_an_all_weights_frame(tmp_path, capsys):
    partial = [vector for vector in VECTORS if not all(vector[1])]
    vectors = tmp_path / "vectors.csv"
    lines = (ROOT / "tests/cases/directed.csv").read_text().splitlines()
    vectors.write_text("\n".join([lines[0]] + [line for line in lines[1:] if line.split(",")[1] != "1" * 16]) + "\n")
    wave = column_waves.write(tmp_path / "wave.txt", partial, UNIT, SUMMING)
    assert column.main(["--wave", str(wave), "--vectors", str(vectors), "--netlist", str(ROOT / "spice/mac_core.sp")]) == 1
    assert "sets every weight" in capsys.readouterr().err


def test_swapped_phases_fail(tmp_path):
    with pytest.raises(column.PhaseError):
        measured(tmp_path / "wave.txt", swap=True)


def test_doubled_summing_capacitance_fails_the_limit(tmp_path):
    _, found = measured(tmp_path / "wave.txt", sum_scale=2.0)
    assert found["mac_error_pct"] > 1.0


def test_truncated_waveform_fails(tmp_path):
    path = column_waves.write(tmp_path / "wave.txt", VECTORS, UNIT, SUMMING)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    with pytest.raises(waves.WaveformError):
        column.measure(waves.read(path, column.SIGNALS), VECTORS, UNIT, SUMMING)


def test_garbled_waveform_fails(tmp_path):
    path = column_waves.write(tmp_path / "wave.txt", VECTORS, UNIT, SUMMING)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveformError):
        waves.read(path, column.SIGNALS)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waves.WaveformError):
        waves.read(tmp_path / "absent.txt", column.SIGNALS)


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time sum\n0 1\n1e-9 1\n")
    with pytest.raises(waves.WaveformError):
        waves.read(path, column.SIGNALS)


def test_post_exits_nonzero_on_a_missing_waveform(tmp_path):
    assert column.main(["--wave", str(tmp_path / "absent.txt"), "--vectors", str(ROOT / "tests/cases/directed.csv"),
                        "--netlist", str(ROOT / "spice/mac_core.sp")]) == 1


def test_ideal_transfer_edges():
    # code k covers x from k to k + 1: the 31/32 threshold sits at 1.000 V
    assert transfer.analog_code(1.0) == pytest.approx(32.0)
    assert transfer.code_error(31, 1.0) == pytest.approx(0.5)
    assert transfer.code_error(32, 1.0) == pytest.approx(0.5)
    assert transfer.code_error(33, 1.0) == pytest.approx(1.5)
    assert transfer.analog_code(transfer.VREFN) == 0
    assert transfer.LSB == pytest.approx(7.8125e-3)


def test_ideal_sum_is_charge_conservation():
    assert transfer.ideal_sum([1] + [0] * 15, [1.5] * 16, 1.0, 20.0) == pytest.approx(21.5 / 21)
    assert transfer.ideal_sum([1] * 16, [1.5] * 16, 1.0, 20.0) == pytest.approx(44 / 36)
    assert transfer.full_scale(16, 1.0, 20.0) == pytest.approx(16 / 36)
    with pytest.raises(ValueError):
        transfer.ideal_sum([1, 0], [1.0], 1.0, 20.0)


def test_kit_capacitance_matches_the_model_equation():
    assert kit.mim_farads(6.9, 6.9, "typ") == pytest.approx(2e-15 * 7.05 ** 2)
    assert kit.mim_farads(6.9, 6.9, "high") > kit.mim_farads(6.9, 6.9, "typ") > kit.mim_farads(6.9, 6.9, "low")
    with pytest.raises(ValueError):
        kit.mim_parameters("nokit")


def test_directed_set_rejects_a_short_weight_string(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("name,weights," + ",".join(f"in{row}" for row in range(16)) + "\nshort,101," + ",".join(["1.0"] * 16) + "\n")
    with pytest.raises(ValueError):
        directed.read(path)


def test_post_with_cpu_fails_without_the_stat_line(tmp_path):
    wave = tmp_path / "wave.txt"
    column_waves.write(wave, VECTORS, UNIT, SUMMING)
    assert column.main(["--wave", str(wave), "--vectors", str(ROOT / "tests/cases/directed.csv"),
                        "--netlist", str(ROOT / "spice/mac_core.sp"), "--cpu"]) == 1
