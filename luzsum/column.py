"""MAC error, code error and phase timing of the column over a vector set, from one transient."""

import argparse
import os
import sys
from pathlib import Path

from . import cpu, directed, kit, transfer, waves

BITS = [f"code{bit}" for bit in range(transfer.BITS)]
SIGNALS = ["sum", "track", "phi1", "phi2", "valid", *BITS]


class PhaseError(Exception):
    """The phases of a frame are not in the order phi1, phi2, sample."""


class VectorSetError(ValueError):
    """The vector set lacks a frame that a figure needs."""


def capacitances(netlist_text, cap_corner):
    (width, length), summing = kit.drawn_capacitors(netlist_text)
    unit = kit.mim_farads(width, length, cap_corner)
    return unit, sum(kit.mim_farads(w, l, cap_corner) for w, l in summing)


def frame_timing(wave, sample):
    """(phi1 width, phi2 width, dead time before phi2) in seconds for the frame sampled at sample."""
    time = wave["time"]
    phi1 = [pulse for pulse in waves.pulses(time, wave["phi1"]) if pulse[1] < sample]
    phi2 = [pulse for pulse in waves.pulses(time, wave["phi2"]) if pulse[1] < sample]
    if not phi1 or not phi2:
        raise PhaseError(f"no phi1 and phi2 pulse before the sample at {sample * 1e9:.2f} ns")
    (rise1, fall1), (rise2, fall2) = phi1[-1], phi2[-1]
    if not fall1 < rise2:
        raise PhaseError(f"phi2 ({rise2 * 1e9:.2f} ns) does not follow phi1 ({fall1 * 1e9:.2f} ns) in the frame sampled at {sample * 1e9:.2f} ns")
    return fall1 - rise1, fall2 - rise2, rise2 - fall1


def measure(wave, vectors, unit_farads, sum_farads):
    """One record per frame: name, sampled and ideal sum, code, ideal analog code, errors, phase timing."""
    time = wave["time"]
    samples = waves.edges(time, wave["track"], rising=False)
    loads = waves.edges(time, wave["track"], rising=True)
    if len(samples) < len(vectors):
        raise waves.WaveformError(f"{len(samples)} sample instants for {len(vectors)} vectors")
    scale = transfer.full_scale(directed.ROWS, unit_farads, sum_farads)
    level = waves.threshold(wave["valid"]) if max(wave["valid"]) - min(wave["valid"]) > 0.5 else waves.threshold(wave["track"])
    records = []
    for frame, (name, weights, inputs) in enumerate(vectors):
        sample = samples[frame]
        later = loads[loads > sample]
        if not len(later):
            raise waves.WaveformError(f"the run ends before the code of frame {frame} is loaded")
        read_at = later[0]
        if waves.at(time, wave["valid"], read_at) < level:
            raise waves.WaveformError(f"valid is low when the code of frame {frame} is read")
        code = sum(int(waves.at(time, wave[bit], read_at) > level) << index for index, bit in enumerate(BITS))
        volts = waves.at(time, wave["sum"], sample)
        ideal = transfer.ideal_sum(weights, inputs, unit_farads, sum_farads)
        phi1, phi2, dead = frame_timing(wave, sample)
        records.append({
            "frame": frame, "name": name, "all_weights": all(weights), "sum": volts, "ideal": ideal, "code": code,
            "x": transfer.analog_code(ideal), "mac_error_pct": abs(volts - ideal) / scale * 100,
            "code_error_lsb": transfer.code_error(code, ideal), "phi1": phi1, "phi2": phi2, "dead": dead,
        })
    return records


def figures(records, discard=1):
    """Worst figures over the frames after the discarded ones."""
    kept = records[discard:]
    if not kept:
        raise ValueError("no frame is left after the discarded ones")
    all_weights = [record["mac_error_pct"] for record in kept if record["all_weights"]]
    if not all_weights:
        raise VectorSetError("no frame after the discarded ones sets every weight, so all_weights_mac_error_pct cannot be measured")
    return {
        "mac_error_pct": max(record["mac_error_pct"] for record in kept),
        "all_weights_mac_error_pct": max(all_weights),
        "code_error_lsb": max(record["code_error_lsb"] for record in kept),
        "phi1_ns": min(record["phi1"] for record in kept) * 1e9,
        "phi2_ns": min(record["phi2"] for record in kept) * 1e9,
        "dead_time_ns": min(record["dead"] for record in kept) * 1e9,
    }


def report(records, discard=1):
    lines = ["frame  vector                        sum (V)   ideal (V)  MAC error (%)  code  ideal x  code error (LSB)"]
    for record in records:
        note = "  discarded" if record["frame"] < discard else ""
        lines.append(f"{record['frame']:5d}  {record['name']:28s}  {record['sum']:.5f}   {record['ideal']:.5f}    {record['mac_error_pct']:8.3f}"
                     f"    {record['code']:4d}  {record['x']:7.2f}  {record['code_error_lsb']:8.2f}{note}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the column bench's waveform")
    parser.add_argument("--wave", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "column.txt")
    parser.add_argument("--vectors", type=Path, default=Path("tests/cases/directed.csv"))
    parser.add_argument("--netlist", type=Path, default=Path("spice/mac_core.sp"))
    parser.add_argument("--cap-corner", default=os.environ.get("SIGNOFF_CAP", "typ"))
    parser.add_argument("--cpu", action="store_true", help="also print the ngspice CPU that the deck left beside the waveform")
    args = parser.parse_args(argv)
    try:
        seconds = cpu.read_stat(args.wave.parent / cpu.STAT_FILE) if args.cpu else None
        vectors = directed.read(args.vectors)
        unit, summing = capacitances(args.netlist.read_text(), args.cap_corner)
        wave = waves.read(args.wave, SIGNALS)
        records = measure(wave, vectors, unit, summing)
        found = figures(records)
    except (OSError, ValueError, waves.WaveformError, PhaseError) as error:
        print(f"column measurement failed: {error}", file=sys.stderr)
        return 1
    print(report(records))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if seconds is not None:
        print(f"{cpu.CORE_FIGURE} = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
