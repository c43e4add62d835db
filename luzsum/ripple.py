"""Supply ripple test: shift of the column's decisions with a square wave on the analog supply."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import deck, directed, transfer, waves

LEVELS = (8, 32, 56)                       # codes whose lower threshold each frame sits on
# The two phases of make ripple-phases with the largest disturbance at every corner
# (doc/ripple_phases): each puts an edge of the wave on the sample instant. They run
# in this order because the wave at 56.25 ns is still high at 6.25 ns into the next frame.
PHASES_NS = (6.25, 56.25)                  # rising edge after the frame start
RIPPLE_VOLTS = 0.05
RIPPLE_EDGE_NS = 1.0
DECISION_CYCLES = range(10, 16)
CYCLE_NS = 6.25
STEP_NS = 0.5
SIGNALS = ["track", "xcolumn.top", "xcolumn.replica", "xcolumn.buffered"]

# TRIP SEARCH
TRIP_SPAN_VOLTS = 0.008                    # from -SPAN to +SPAN at top minus replica
TRIP_STEPS = 8
BLOCK_FRAME_NS = 0.05                      # frame start of bench/ripple.sp


def settings():
    """[(phase or None, level)] for every frame after the discarded one, quiet frames first."""
    return [(phase, level) for phase in (None, *PHASES_NS) for level in LEVELS]


def vector(level, position):
    target = transfer.VREFN + (level + position) * transfer.LSB
    volts = (36 * target - transfer.SUM_UNITS * transfer.VCM) / 16
    return (f"code{level}{position:+.3f}", [1] * 16, [volts] * 16)


def vectors():
    return [vector(LEVELS[1], 0.0)] + [vector(level, 0.0) for _, level in settings()]


def square_wave(rises):
    """PWL source of the square wave on the analog supply, high for half a frame after each rising edge (ns)."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + directed.FRAME_NS / 2
        points += [(rise, 0.0), (rise + RIPPLE_EDGE_NS, RIPPLE_VOLTS), (fall, RIPPLE_VOLTS), (fall + RIPPLE_EDGE_NS, 0.0)]
    points.sort()
    return "vripple vdda_source vdda_supply pwl(" + " ".join(f"{time:.4f}n {volts:g}" for time, volts in points) + ")\n"


def ripple_source():
    """Quiet for the first frames, then locked to the frame at each phase in turn.

    The first frame at 56.25 ns misses the high start that it would inherit from a frame
    before at the same phase. That stretch holds no sampling edge.
    """
    return square_wave(directed.frame_start_ns(frame) + phase
                       for frame, (phase, _) in enumerate(settings(), start=1) if phase is not None)


def run_ns():
    """Just past the last decision of the last frame."""
    return directed.frame_start_ns(len(settings())) + DECISION_CYCLES[-1] * CYCLE_NS + 0.5


# DECISION INPUTS

def inputs_at_decisions(path, frames):
    """[frame][cycle] top minus replica just before each decision, and the buffer at each sample instant."""
    wave = waves.read(path, SIGNALS)
    time = wave["time"]
    samples = waves.edges(time, wave["track"], rising=False)
    if len(samples) < frames + 1:
        raise waves.WaveformError(f"{len(samples)} sample instants in {path}, {frames + 1} needed")
    found = []
    for frame in range(1, frames + 1):
        start = directed.frame_start_ns(frame) * 1e-9
        before = [start + cycle * CYCLE_NS * 1e-9 - 0.05e-9 for cycle in DECISION_CYCLES]
        differences = [waves.at(time, wave["xcolumn.top"], when) - waves.at(time, wave["xcolumn.replica"], when)
                       for when in before]
        sampled = waves.at(time, wave["xcolumn.buffered"], samples[frame] - 0.1e-9)
        found.append((differences, sampled))
    return found


def shifts_of(quiet, shaken, attenuation):
    """(sampled buffer, worst decision input) change of one frame, in LSB at the summing node.

    Decisions are compared up to the first one that went the other way, since every later trial differs.
    A decision is read from the next trial, which rises after a kept bit and falls after a cleared one.
    """
    (quiet_inputs, quiet_sample), (inputs, sample) = quiet, shaken
    worst = 0.0
    for cycle, (calm, moved) in enumerate(zip(quiet_inputs, inputs)):
        worst = max(worst, abs(moved - calm) / (attenuation * transfer.LSB))
        if cycle + 1 < len(inputs) and (quiet_inputs[cycle + 1] > calm) != (inputs[cycle + 1] > moved):
            break
    return abs(sample - quiet_sample) / transfer.LSB, worst


def disturbance(quiet, shaken, attenuation):
    """Worst change over the frames, in LSB at the summing node, of the sampled buffer and of the decision inputs."""
    return max(max(shifts_of(calm, moved, attenuation)) for calm, moved in zip(quiet, shaken))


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


def column_shifts(frames):
    """{phase: (sampled buffer, decision inputs)} worst over the levels in LSB, and the attenuation."""
    table = dict(zip(settings(), frames))
    gain = attenuation_of(table[(None, LEVELS[0])], table[(None, LEVELS[-1])])
    found = {}
    for phase in PHASES_NS:
        parts = [shifts_of(table[(None, level)], table[(phase, level)], gain) for level in LEVELS]
        found[phase] = (max(sample for sample, _ in parts), max(inputs for _, inputs in parts))
    return found, gain


# COMPARATOR

def trip_search(label, rise_ns, decision, vdd):
    """ngspice lines of one trip search; each step echoes 'trip label decision input kept'."""
    edge = BLOCK_FRAME_NS + (DECISION_CYCLES[decision] * CYCLE_NS)
    enable = edge - CYCLE_NS / 2
    amplitude = 0.0 if rise_ns is None else RIPPLE_VOLTS
    delay = BLOCK_FRAME_NS + (rise_ns or 0.0)
    return f"""
alter @vripple[pulse] = [ 0 {amplitude:g} {delay:.4f}n {RIPPLE_EDGE_NS:g}n {RIPPLE_EDGE_NS:g}n {directed.FRAME_NS / 2 - RIPPLE_EDGE_NS:g}n {directed.FRAME_NS:g}n ]
alter @venable[pulse] = [ 0 {vdd:g} {enable:.4f}n 100p 100p 6.15n 100n ]
set low = {-TRIP_SPAN_VOLTS:g}
set high = {TRIP_SPAN_VOLTS:g}
repeat {TRIP_STEPS}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vsearch dc = $middle
  tran 5p {edge + 3.0:.4f}n 0 20p
  let index = vector(length(time))
  let before = vecmax(index*(time le {edge - 0.1:.4f}e-9))
  let input = v(inp)[before] - v(inn)[before]
  let final = v(dec)[length(time) - 1]
  if final > {vdd / 2:g}
    set high = "$middle"
    echo "trip {label} {decision} $&input 1"
  else
    set low = "$middle"
    echo "trip {label} {decision} $&input 0"
  end
  destroy all
end
"""


def comparator_deck(header, netlist, vdd):
    searches = [trip_search(label, rise, decision, vdd)
                for label, rise in (("quiet", None), *((f"{phase:g}", phase) for phase in PHASES_NS))
                for decision in range(len(DECISION_CYCLES))]
    return (f"luzsum comparator trip point under the supply square wave\n"
            f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            f".include {deck.ROOT}/bench/ripple.sp\n\n.control\nset num_threads=1\n"
            + "".join(searches) + ".endc\n.end\n")


TRIP_LINE = re.compile(r"^trip (\S+) (\d+) (\S+) ([01])\s*$", re.M)


def trip_points(log):
    """{(label, decision): trip voltage} from the echoed steps; the trip lies between the nearest kept and cleared inputs."""
    steps = {}
    for label, decision, volts, kept in TRIP_LINE.findall(log):
        steps.setdefault((label, int(decision)), []).append((float(volts), kept == "1"))
    if not steps:
        raise ValueError("the comparator deck printed no trip step")
    found = {}
    for key, record in steps.items():
        if len(record) != TRIP_STEPS:
            raise ValueError(f"trip search {key} printed {len(record)} steps of {TRIP_STEPS}")
        above = [volts for volts, kept in record if kept]
        below = [volts for volts, kept in record if not kept]
        if not above or not below:
            raise ValueError(f"trip search {key} decided one way only, so its trip lies outside the span")
        low, high = max(below), min(above)
        if low > high:
            raise ValueError(f"trip search {key} is not monotonic: cleared at {low:.6f} V, kept at {high:.6f} V")
        found[key] = (low + high) / 2
    return found


def trip_resolution(gain):
    """Bound on the error of a difference of two trip points, in LSB at the summing node."""
    return 2 * TRIP_SPAN_VOLTS / 2 ** TRIP_STEPS / (gain * transfer.LSB)


def comparator_shifts(trips, gain):
    """{phase: worst trip shift over the decisions, plus the search's resolution} in LSB at the summing node."""
    decisions = range(len(DECISION_CYCLES))
    for label in ("quiet", *(f"{phase:g}" for phase in PHASES_NS)):
        missing = [decision for decision in decisions if (label, decision) not in trips]
        if missing:
            raise ValueError(f"no trip point for {label} at decisions {missing}")
    return {phase: max(abs(trips[(f"{phase:g}", decision)] - trips[("quiet", decision)]) for decision in decisions)
            / (gain * transfer.LSB) + trip_resolution(gain) for phase in PHASES_NS}


def run_comparator(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(comparator_deck(header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return trip_points(log)


def code_shift(column, comparator):
    """Worst phase of the column's shift (the larger of its two parts) plus the comparator's trip shift, in LSB.

    The sampled buffer is read at the edge of track, where the wave's own edge falls at the worst
    phases, so it can read more than the charge that the CDAC keeps. It stays in the sum to keep
    the figure on the safe side.
    """
    totals = {phase: max(column[phase]) + comparator[phase] for phase in PHASES_NS}
    worst = max(totals, key=totals.get)
    return totals[worst], worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure or prepare the supply ripple bench")
    parser.add_argument("--stimulus", type=Path, help="write the column's sources here and stop")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/ripple")))
    args = parser.parse_args(argv)
    if args.stimulus:
        args.stimulus.parent.mkdir(parents=True, exist_ok=True)
        args.stimulus.write_text("* Generated by python3 -m luzsum.ripple --stimulus; do not edit.\n"
                                 + directed.stimulus(vectors()) + ripple_source())
        return 0
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("the ripple bench runs as a signoff command bench, which gives it a model header and a netlist", file=sys.stderr)
        return 1
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        with ThreadPoolExecutor(2) as pool:
            column_job = pool.submit(deck.run, args.folder / "column", "luzsum column under the supply square wave",
                                     header, netlist, directed.stimulus(vectors()) + ripple_source(), SIGNALS, run_ns(),
                                     ripple=True, step_ns=STEP_NS)
            comparator_job = pool.submit(run_comparator, args.folder / "comparator", header, netlist, vdd)
            frames = inputs_at_decisions(column_job.result(), len(settings()))
            trips = comparator_job.result()
        column, gain = column_shifts(frames)
        comparator = comparator_shifts(trips, gain)
        worst, phase = code_shift(column, comparator)
    except (KeyError, RuntimeError, ValueError, waves.WaveformError) as error:
        print(f"ripple measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"top-plate attenuation {gain:.4f}, comparator trip resolution {trip_resolution(gain):.4f} LSB (included)")
    print("phase (ns)  sampled buffer (LSB)  decision inputs (LSB)  comparator trip (LSB)  sum (LSB)")
    for each in PHASES_NS:
        sample, inputs = column[each]
        print(f"{each:10.2f}  {sample:20.4f}  {inputs:21.4f}  {comparator[each]:21.4f}  {max(sample, inputs) + comparator[each]:9.4f}")
    print(f"worst phase {phase:.2f} ns")
    print(f"sample_shift_lsb = {max(sample for sample, _ in column.values()):.4f}")
    print(f"decision_shift_lsb = {max(inputs for _, inputs in column.values()):.4f}")
    print(f"comparator_shift_lsb = {max(comparator.values()):.4f}")
    print(f"code_shift_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
