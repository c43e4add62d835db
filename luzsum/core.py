"""MAC error of mac_core alone over directed frames, and its summing-node and row-node capacitances from AC probes."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import column, cpu, directed, transfer, waves

SIGNALS = ["sum", "phi1", "phi2", "rstc"]
PROBE_HZ = 1e6
PROBE_AMPS = 1.0
SAMPLE_LEAD = 0.2e-9    # before the coarse reset edge that marks the sample instant
SUM_UNITS = transfer.SUM_UNITS
STAT_FILE = cpu.STAT_FILE


def read_phasors(path, count):
    """The count complex values of one AC point written by wrdata, in the order of the deck."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise waves.WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0].lower() != "frequency" or len(header) != 1 + 2 * count:
        raise waves.WaveformError(f"{path} has {len(header)} columns, not a frequency and {count} complex values")
    if len(rows) != 1 or len(rows[0]) != len(header):
        raise waves.WaveformError(f"{path} must hold one AC point of {len(header)} columns")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError as error:
        raise waves.WaveformError(f"{path} is garbled: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise waves.WaveformError(f"{path} holds values that are not finite")
    if abs(values[0] - PROBE_HZ) > 1e-6 * PROBE_HZ:
        raise waves.WaveformError(f"{path} is at {values[0]:g} Hz, not {PROBE_HZ:g} Hz")
    return [complex(values[1 + 2 * index], values[2 + 2 * index]) for index in range(count)]


def node_farads(volts):
    """Capacitance of a node driven by the probe current, from the imaginary part of its admittance."""
    if volts == 0:
        raise ValueError("the probed node did not move")
    return (PROBE_AMPS / volts).imag / (2 * math.pi * PROBE_HZ)


def capacitances(sum_probe, on_probe, off_probe, unit_farads, sum_farads):
    """Parasitics of the summing node and each row node, and each row's coupling to the summing node.

    sum_probe: the summing node and then every row node, with the current into the summing node and
    every switch open. on_probe, off_probe: every input, with the current into every input and the
    charge switches closed or open.
    """
    rows = len(on_probe)
    if len(off_probe) != rows or len(sum_probe) != rows + 1:
        raise ValueError(f"probes of {len(sum_probe)}, {len(on_probe)} and {len(off_probe)} nodes do not match")
    summing = node_farads(sum_probe[0])
    row_nodes = [node_farads(on) - node_farads(off) for on, off in zip(on_probe, off_probe)]
    cp = summing - sum_farads
    cx = [total - unit_farads for total in row_nodes]
    if cp <= 0 or min(cx) <= 0:
        raise ValueError(f"parasitics must be positive: Cp {cp * 1e15:.2f} fF, Cx from {min(cx) * 1e15:.2f} fF")
    coupling = [abs(x / sum_probe[0]) * total for x, total in zip(sum_probe[1:], row_nodes)]
    return cp, cx, coupling


def cap_figures(cp, cx, coupling):
    mean = sum(cx) / len(cx)
    return {
        "cap_ratio": cp / mean,
        "cap_ratio_worst": max((cp / value for value in cx), key=lambda ratio: abs(ratio - SUM_UNITS)),
        "cp_ff": cp * 1e15,
        "cx_ff": mean * 1e15,
        "cx_spread_pct": (max(cx) - min(cx)) / mean * 100,
        "coupling_ff": max(coupling) * 1e15,
    }


def read_wave(path):
    """The transient of the core bench, whose vectors wrdata names v(sum), v(phi1) and so on."""
    wave = waves.read(path, [f"v({name})" for name in SIGNALS])
    return {"time": wave["time"]} | {name: wave[f"v({name})"] for name in SIGNALS}


def measure(wave, vectors, unit_farads, sum_farads):
    """One record per frame: the summing node at the sample instant against the ideal transfer."""
    time = wave["time"]
    samples = waves.edges(time, wave["rstc"], rising=True) - SAMPLE_LEAD
    if not len(samples):
        raise waves.WaveformError("the coarse reset never closes, so no frame is sampled")
    if len(samples) > len(vectors):
        raise waves.WaveformError(f"{len(samples)} sample instants for {len(vectors)} vectors")
    scale = transfer.full_scale(directed.ROWS, unit_farads, sum_farads)
    records = []
    for frame, sample in enumerate(samples):
        name, weights, inputs = vectors[frame]
        phi1, phi2, dead = column.frame_timing(wave, sample)
        volts = waves.at(time, wave["sum"], sample)
        ideal = transfer.ideal_sum(weights, inputs, unit_farads, sum_farads)
        records.append({"frame": frame, "name": name, "sum": volts, "ideal": ideal,
                        "mac_error_pct": abs(volts - ideal) / scale * 100, "phi1": phi1, "phi2": phi2, "dead": dead})
    return records


def worst(records, discard=1):
    kept = records[discard:]
    if not kept:
        raise ValueError("no frame is left after the discarded ones")
    return max(record["mac_error_pct"] for record in kept)


def report(records, discard=1):
    lines = ["frame  vector                        sum (V)   ideal (V)  MAC error (%)"]
    for record in records:
        note = "  discarded" if record["frame"] < discard else ""
        lines.append(f"{record['frame']:5d}  {record['name']:28s}  {record['sum']:.5f}   {record['ideal']:.5f}    "
                     f"{record['mac_error_pct']:8.3f}{note}")
    return "\n".join(lines)


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description="measure the core bench")
    parser.add_argument("--folder", type=Path, default=folder)
    parser.add_argument("--vectors", type=Path, default=Path("tests/cases/directed.csv"))
    parser.add_argument("--netlist", type=Path, default=Path("spice/mac_core.sp"))
    parser.add_argument("--cap-corner", default=os.environ.get("SIGNOFF_CAP", "typ"))
    args = parser.parse_args(argv)
    rows = directed.ROWS
    try:
        vectors = directed.read(args.vectors)
        unit, summing = column.capacitances(args.netlist.read_text(), args.cap_corner)
        cp, cx, coupling = capacitances(read_phasors(args.folder / "core_sum.txt", rows + 1),
                                        read_phasors(args.folder / "core_on.txt", rows),
                                        read_phasors(args.folder / "core_off.txt", rows), unit, summing)
        records = measure(read_wave(args.folder / "core.txt"), vectors, unit, summing)
        error = worst(records)
        cpu_seconds = cpu.read_stat(args.folder / STAT_FILE)
    except (OSError, ValueError, waves.WaveformError, column.PhaseError) as failure:
        print(f"core measurement failed: {failure}", file=sys.stderr)
        return 1
    print(report(records))
    for row, (value, couple) in enumerate(zip(cx, coupling)):
        print(f"row {row:2d}: Cx {value * 1e15:7.3f} fF, coupling to sum {couple * 1e15:6.3f} fF")
    print(f"mac_error_pct = {error:.6g}")
    for name, value in cap_figures(cp, cx, coupling).items():
        print(f"{name} = {value:.6g}")
    print(f"{cpu.CORE_FIGURE} = {cpu_seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
