import math
from pathlib import Path

import numpy as np
import pytest

from luzsum import column, core, directed, transfer, waves

ROOT = Path(__file__).resolve().parents[1]
VECTORS = directed.read(ROOT / "tests/cases/directed.csv")[:6]
UNIT = 100e-15
SUMMING = 20 * UNIT
OMEGA = 2 * math.pi * core.PROBE_HZ


def phasor(farads, siemens=0.0):
    """Voltage of a node of this capacitance and conductance driven by the probe current."""
    return core.PROBE_AMPS / complex(siemens, OMEGA * farads)


def probes(cp, cx, coupling, input_side=3e-15):
    total = [UNIT + value for value in cx]
    sum_volts = phasor(SUMMING + cp, 1e-6)
    row_volts = [sum_volts * couple / node for couple, node in zip(coupling, total)]
    on = [phasor(node + input_side, 1e-3) for node in total]
    off = [phasor(input_side, 1e-3) for _ in total]
    return [sum_volts, *row_volts], on, off


def write_wave(path, vectors, offset=0.0, swap=False, frames=None):
    """Core bench waveform: phases of the frame timing and the ideal summing node plus an offset."""
    frames = len(vectors) if frames is None else frames
    time = np.arange(0.0, directed.frame_start_ns(frames) + 1.0, 0.05) * 1e-9
    sum_volts = np.full_like(time, transfer.VCM)
    phi1, phi2 = np.zeros_like(time), np.zeros_like(time)
    rstc = np.full_like(time, 1.8)
    for frame in range(frames):
        start = directed.frame_start_ns(frame) * 1e-9
        first, second = (phi2, phi1) if swap else (phi1, phi2)
        first[(time >= start + 2e-9) & (time < start + 25e-9)] = 1.8
        second[(time >= start + 27e-9) & (time < start + 50e-9)] = 1.8
        rstc[(time >= start + 18.75e-9) & (time < start + 56.25e-9)] = 0.0
        _, weights, inputs = vectors[frame]
        level = transfer.ideal_sum(weights, inputs, UNIT, SUMMING) + offset
        sum_volts[(time >= start + 30e-9) & (time < start + 57e-9)] = level
    table = np.column_stack([time, sum_volts, phi1, phi2, rstc])
    with open(path, "w") as stream:
        stream.write("time v(sum) v(phi1) v(phi2) v(rstc)\n")
        np.savetxt(stream, table)


def measured(path, **changes):
    write_wave(path, VECTORS, **changes)
    records = core.measure(core.read_wave(path), VECTORS, UNIT, SUMMING)
    return records, core.worst(records)


def test_probe_current_gives_the_node_capacitance():
    assert core.node_farads(phasor(100e-15)) == pytest.approx(100e-15, rel=1e-9)
    assert core.node_farads(phasor(2.2e-12, 1e-3)) == pytest.approx(2.2e-12, rel=1e-9)


def test_parasitics_and_coupling_are_recovered():
    cp, cx, coupling = core.capacitances(*probes(800e-15, [40e-15, 41e-15], [0.05e-15, 0.2e-15]), UNIT, SUMMING)
    assert cp == pytest.approx(800e-15, rel=1e-6)
    assert cx == pytest.approx([40e-15, 41e-15], rel=1e-6)
    assert coupling == pytest.approx([0.05e-15, 0.2e-15], rel=1e-6)


def test_doubled_summing_capacitance_is_not_a_parasitic():
    with pytest.raises(ValueError):
        core.capacitances(*probes(800e-15, [40e-15], [0.1e-15]), UNIT, 2 * SUMMING)


@pytest.mark.parametrize("cx", [[40e-15, 38e-15], [38e-15, 40e-15]])
def test_worst_ratio_and_coupling_in_either_order(cx):
    found = core.cap_figures(800e-15, cx, [0.3e-15, 0.1e-15] if cx[0] > cx[1] else [0.1e-15, 0.3e-15])
    assert found["cap_ratio"] == pytest.approx(800 / 39)
    assert found["cap_ratio_worst"] == pytest.approx(800 / 38)
    assert found["cx_spread_pct"] == pytest.approx(2 / 39 * 100)
    assert found["coupling_ff"] == pytest.approx(0.3)


def test_probe_file_is_read_in_deck_order(tmp_path):
    path = tmp_path / "core_on.txt"
    path.write_text("frequency v(in0) v(in0) v(in1) v(in1)\n1e6 1.0 -2.0 3.0 -4.0\n")
    assert core.read_phasors(path, 2) == [complex(1, -2), complex(3, -4)]


@pytest.mark.parametrize("text", ["", "frequency v(in0) v(in0)\n1e6 1.0\n", "frequency v(in0) v(in0)\n1e5 1.0 -2.0\n",
                                  "frequency v(in0) v(in0)\n1e6 1.0 nan\n", "frequency v(in0) v(in0)\n1e6 x -2.0\n"])
def test_garbled_probe_file_fails(tmp_path, text):
    path = tmp_path / "core_on.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveformError):
        core.read_phasors(path, 1)


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(waves.WaveformError):
        core.read_phasors(tmp_path / "core_sum.txt", 17)


def test_ideal_waveform_gives_no_mac_error(tmp_path):
    records, error = measured(tmp_path / "core.txt")
    assert len(records) == len(VECTORS)
    assert error < 1e-3


def test_offset_of_one_millivolt_is_its_share_of_full_scale(tmp_path):
    _, error = measured(tmp_path / "core.txt", offset=-1e-3)
    scale = transfer.full_scale(directed.ROWS, UNIT, SUMMING)
    assert error == pytest.approx(1e-3 / scale * 100, rel=0.01)
    assert error == pytest.approx(0.225, abs=0.005)


def test_doubled_summing_capacitance_fails_the_limit(tmp_path):
    write_wave(tmp_path / "core.txt", VECTORS)
    records = core.measure(core.read_wave(tmp_path / "core.txt"), VECTORS, UNIT, 2 * SUMMING)
    assert core.worst(records) > 1.0


def test_swapped_phases_fail(tmp_path):
    with pytest.raises(column.PhaseError):
        measured(tmp_path / "core.txt", swap=True)


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "core.txt"
    write_wave(path, VECTORS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n1e-7 1.0\n")
    with pytest.raises(waves.WaveformError):
        core.read_wave(path)


def test_more_frames_than_vectors_fails(tmp_path):
    write_wave(tmp_path / "core.txt", VECTORS)
    with pytest.raises(waves.WaveformError):
        core.measure(core.read_wave(tmp_path / "core.txt"), VECTORS[:3], UNIT, SUMMING)


def test_discarded_frame_does_not_count(tmp_path):
    records, error = measured(tmp_path / "core.txt")
    records[0]["mac_error_pct"] = 5.0
    assert core.worst(records) == pytest.approx(error)
