"""Disturbance of each decision against the phase of the supply square wave, one transient a phase."""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import deck, directed, ripple, transfer, waves

PHASES_NS = tuple(6.25 * step for step in range(16))
LEVELS = (8, 32, 56)
DECISION_CYCLES = range(10, 16)
WORKERS = 3
SIGNALS = ["track", "xcolumn.top", "xcolumn.replica", "xcolumn.buffered"]


def vectors():
    return [ripple.vector(LEVELS[1], 0.0)] + [ripple.vector(level, 0.0) for level in LEVELS]


def square_wave(phase):
    """The square wave from frame 1 on, rising phase ns after each frame start."""
    return ripple.square_wave(directed.frame_start_ns(frame) + phase for frame in range(1, len(vectors())))


def inputs_at_decisions(path):
    """[frame][cycle] top minus replica just before each decision, and the buffer at each sample instant."""
    frames = len(vectors()) - 1
    wave = waves.read(path, SIGNALS)
    time = wave["time"]
    samples = waves.edges(time, wave["track"], rising=False)
    if len(samples) < frames + 1:
        raise waves.WaveformError(f"{len(samples)} sample instants in {path}, {frames + 1} needed")
    found = []
    for frame in range(1, frames + 1):
        start = directed.frame_start_ns(frame) * 1e-9
        before = [start + cycle * 6.25e-9 - 0.05e-9 for cycle in DECISION_CYCLES]
        differences = [waves.at(time, wave["xcolumn.top"], when) - waves.at(time, wave["xcolumn.replica"], when)
                       for when in before]
        sampled = waves.at(time, wave["xcolumn.buffered"], samples[frame] - 0.1e-9)
        found.append((differences, sampled))
    return found


def disturbance(quiet, shaken, attenuation):
    """Worst change, in LSB at the summing node, of the sampled buffer and of the decision inputs.

    Decisions are compared up to the first one that went the other way, since every later trial differs.
    A decision is read from the next trial, which rises after a kept bit and falls after a cleared one.
    """
    worst = 0.0
    for (quiet_inputs, quiet_sample), (inputs, sample) in zip(quiet, shaken):
        worst = max(worst, abs(sample - quiet_sample) / transfer.LSB)
        for cycle, (calm, moved) in enumerate(zip(quiet_inputs, inputs)):
            worst = max(worst, abs(moved - calm) / (attenuation * transfer.LSB))
            if cycle + 1 < len(inputs) and (quiet_inputs[cycle + 1] > calm) != (inputs[cycle + 1] > moved):
                break
    return worst


def attenuation_of(low, high):
    """Top-plate gain from the MSB trial of two quiet frames: (top - replica) per volt of CDAC output.

    Both trials compare with the same 1.0 V, so a constant pedestal on top minus replica cancels.
    """
    (low_inputs, low_sample), (high_inputs, high_sample) = low, high
    if abs(high_sample - low_sample) < 0.1:
        raise ValueError(f"quiet samples {low_sample:.4f} and {high_sample:.4f} V lie too close for the gain")
    gain = (low_inputs[0] - high_inputs[0]) / (high_sample - low_sample)
    if not 0.3 < gain < 1.0:
        raise ValueError(f"top-plate attenuation reads {gain:.3f}")
    return gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the phase of the supply square wave")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/ripple_phases")))
    parser.add_argument("--reanalyse", action="store_true", help="read the waveforms already in --folder, simulate nothing")
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not args.reanalyse and (not header or not netlist):
        print("the phase sweep runs as a signoff command bench, which gives it a model header and a netlist", file=sys.stderr)
        return 1
    stop = directed.frame_start_ns(len(vectors())) + 2.0
    base = directed.stimulus(vectors())

    def run(name, source):
        if args.reanalyse:
            return inputs_at_decisions(args.folder / name / "wave.txt")
        return inputs_at_decisions(deck.run(args.folder / name, "luzsum column ripple phase", header, netlist,
                                            base + source, SIGNALS, stop, ripple=True))

    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            quiet_job = pool.submit(run, "quiet", "vripple vdda_source vdda_supply 0\n")
            jobs = [pool.submit(run, f"phase{index}", square_wave(phase)) for index, phase in enumerate(PHASES_NS)]
            quiet = quiet_job.result()
            shaken = [job.result() for job in jobs]
        gain = attenuation_of(quiet[0], quiet[-1])
        rows = [(phase, disturbance(quiet, result, gain)) for phase, result in zip(PHASES_NS, shaken)]
    except (RuntimeError, ValueError, waves.WaveformError) as error:
        print(f"ripple phase sweep failed: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    args.output.mkdir(parents=True, exist_ok=True)
    with open(args.output / f"{corner}.csv", "w", newline="") as stream:
        stream.write(f"# Generated by make ripple-phases (python3 -m luzsum.ripple_phases) at corner {corner}\n")
        table = csv.writer(stream)
        table.writerow(["phase_ns", "disturbance_lsb"])
        for phase, value in rows:
            table.writerow([f"{phase:.2f}", f"{value:.4f}"])
    ranked = sorted(rows, key=lambda row: -row[1])
    for phase, value in rows:
        print(f"phase {phase:6.2f} ns: {value:.3f} LSB")
    print(f"worst_phase_ns = {ranked[0][0]:.2f}")
    print(f"second_phase_ns = {ranked[1][0]:.2f}")
    print(f"worst_disturbance_lsb = {ranked[0][1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
