"""Supply ripple test: shift of the column's code thresholds with a square wave on the analog supply."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import deck, directed, offset, search, transfer, waves

# The shift grows with the code (0.26, 0.49 and 0.77 LSB at codes 8, 32 and 56 at ss_cold),
# so the ends of the directed set's range (codes 3 to 60) are searched.
LEVELS = (4, 32, 60)                       # codes whose lower threshold is searched
# A rising edge on the opening of the transfer switches. make ripple-phases put it level
# with an edge on the sample instant (56.25 ns), and bisected at every corner it moved
# every level's threshold at least as far, up to three times as far at ss_cold
# (make ripple-edges, doc/ripple_phases/edges.txt).
PHASES_NS = (50.0,)                        # rising edge after the frame start
RIPPLE_VOLTS = 0.05
RIPPLE_EDGE_NS = 1.0
CYCLE_NS = directed.CYCLE_NS
FIRST_DECISION_CYCLE = 10

# SEARCHES
# Both searches step on one grid of 1/16 LSB, so the shift is a whole number of grid steps
# within one step of the truth. The quiet threshold is searched within 4 LSB of the ideal one
# and the threshold under the wave within 2 LSB of the quiet one. Where the corner has an
# expected threshold, the search starts on it and steps outward by 1/16 LSB, so a threshold
# within one grid step of its expectation takes two steps. Elsewhere the quiet search starts
# at the ideal threshold with 1 LSB, and the search under the wave at the quiet one with
# 1/4 LSB.
GRID_LSB = 1 / 16
QUIET_FIRST_LSB = 1.0
QUIET_SPAN_LSB = 4.0
SHIFT_FIRST_LSB = 0.25
SHIFT_SPAN_LSB = 2.0
WORKERS = 2

# EXPECTED THRESHOLDS
# {corner: {level: (quiet threshold, {phase: shift})}} in LSB, the quiet threshold as printed
# (the middle of its grid interval). The quiet thresholds and the shifts at 50 ns are the ripple
# bench's own tables at each corner in make test on 2026-12-21 (every analog block drawn and
# extracted), and the shifts at 56.25 ns come from make ripple-edges (doc/ripple_phases/edges.txt),
# which was last run before the readout was drawn. Refresh them from the bench's table when the
# readout changes. A stale entry costs steps, never resolution or span.
EXPECTED = {
    "tt": {4: (-0.0312, {50.0: 0.5625, 56.25: 0.125}),
           32: (-0.0312, {50.0: 0.5625, 56.25: 0.0625}),
           60: (-0.6562, {50.0: 0.5, 56.25: 0.0625})},
    "ss_cold": {4: (-0.1562, {50.0: 0.4375, 56.25: 0.0}),
                32: (0.0312, {50.0: 0.5625, 56.25: 0.125}),
                60: (-0.2812, {50.0: 0.8125, 56.25: 0.1875})},
    "ff_hot": {4: (0.1562, {50.0: 0.5, 56.25: 0.1875}),
               32: (-0.0938, {50.0: 0.5625, 56.25: 0.1875}),
               60: (-0.9688, {50.0: 0.5625, 56.25: 0.125})},
}


def vector(level, position):
    target = transfer.VREFN + (level + position) * transfer.LSB
    volts = (36 * target - transfer.SUM_UNITS * transfer.VCM) / 16
    return (f"code{level}{position:+.3f}", [1] * 16, [volts] * 16)


def square_wave(rises):
    """PWL source of the square wave on the analog supply, high for half a frame after each rising edge (ns)."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + directed.FRAME_NS / 2
        points += [(rise, 0.0), (rise + RIPPLE_EDGE_NS, RIPPLE_VOLTS), (fall, RIPPLE_VOLTS), (fall + RIPPLE_EDGE_NS, 0.0)]
    points.sort()
    return "vripple vdda_source vdda_supply pwl(" + " ".join(f"{time:.4f}n {volts:g}" for time, volts in points) + ")\n"


def wave_source(phase):
    """The wave locked to frame 0, or a quiet supply for phase None.

    A running wave would also be high from the frame before, and fall at the start of frame 0
    (50 ns) or 6.25 ns into it (56.25 ns). Both lie early in the charge phase, while the resets
    hold the summing node and far from any sampling edge, so the run starts low.
    """
    if phase is None:
        return "vripple vdda_source vdda_supply 0\n"
    return square_wave([directed.frame_start_ns(0) + phase])


def deciding_bit(level):
    """The bit whose trial equals the level, so its decision places the level's lower threshold."""
    if not 0 < level < 2 ** transfer.BITS:
        raise ValueError(f"level {level} has no threshold")
    return (level & -level).bit_length() - 1


def read_ns(level):
    """When the deciding bit of frame 0 has settled after its decision."""
    cycle = FIRST_DECISION_CYCLE + transfer.BITS - 1 - deciding_bit(level)
    return directed.frame_start_ns(0) + (cycle + 0.5) * CYCLE_NS + offset.READ_AFTER_FALL_NS


def at_or_above(bits, level):
    """Whether a conversion whose decided bits are {bit: kept} ends at a code of level or more.

    The bits above the deciding one are read too, since an earlier decision that went the
    other way moves the trial that the deciding bit compares with.
    """
    lowest = deciding_bit(level)
    if sorted(bits) != list(range(lowest, transfer.BITS)):
        raise ValueError(f"bits {sorted(bits)} read for level {level}")
    return sum(int(kept) << bit for bit, kept in bits.items()) >= level


def run_step(folder, header, netlist, level, position, phase):
    """Whether the code reaches level with the summing node position LSB above the level's ideal threshold."""
    signals = [f"xcolumn.d{bit}" for bit in range(deciding_bit(level), transfer.BITS)]
    read = read_ns(level)
    stimulus = directed.stimulus([vector(level, position)]) + wave_source(phase)
    path = deck.run(folder, "luzsum column ripple step", header, netlist, stimulus, signals,
                    read + offset.STOP_AFTER_READ_NS, ripple=True, step_ns=offset.STEP_NS)
    wave = waves.read(path, signals, until=read * 1e-9)
    bits = {int(signal[-1]): offset.settled_bit(wave["time"], wave[signal], read * 1e-9) for signal in signals}
    return at_or_above(bits, level)


def on_grid(position):
    return round(position / GRID_LSB) * GRID_LSB


def expected_quiet(corner, level):
    """Grid point just above the expected quiet threshold, or None."""
    known = EXPECTED.get(corner, {}).get(level)
    return None if known is None else on_grid(known[0] + GRID_LSB / 2)


def expected_shift(corner, level, phase):
    known = EXPECTED.get(corner, {}).get(level)
    return None if known is None or phase not in known[1] else on_grid(known[1][phase])


def quiet_threshold(step, level, corner=None):
    """(low, high) grid interval of the threshold from the ideal one without the wave; step(level, position, phase) runs one step."""
    start = expected_quiet(corner, level)
    first = QUIET_FIRST_LSB if start is None else GRID_LSB
    start = 0.0 if start is None else max(-QUIET_SPAN_LSB, min(QUIET_SPAN_LSB, start))
    return search.turn(lambda position: step(level, position, None), start, first,
                       QUIET_SPAN_LSB, GRID_LSB, limits=(-QUIET_SPAN_LSB, QUIET_SPAN_LSB))


def shaken_threshold(step, level, phase, quiet, corner=None):
    """(low, high) grid interval of the threshold under the wave, searched from the quiet interval."""
    shift = expected_shift(corner, level, phase)
    first = SHIFT_FIRST_LSB if shift is None else GRID_LSB
    start = quiet[1] + (0.0 if shift is None else max(-SHIFT_SPAN_LSB, min(SHIFT_SPAN_LSB, shift)))
    return search.turn(lambda position: step(level, position, phase), start, first, SHIFT_SPAN_LSB, GRID_LSB,
                       limits=(quiet[1] - SHIFT_SPAN_LSB, quiet[1] + SHIFT_SPAN_LSB))


def thresholds(step, level, phases=PHASES_NS, corner=None):
    """{None or phase: (low, high) interval of the threshold in LSB from the ideal} of one level."""
    quiet = quiet_threshold(step, level, corner)
    return {None: quiet} | {phase: shaken_threshold(step, level, phase, quiet, corner) for phase in phases}


def all_thresholds(step, workers=WORKERS, phases=PHASES_NS, corner=None):
    """{level: thresholds()}, with the searches under the wave started as soon as their quiet threshold is known."""
    table = {level: {} for level in LEVELS}
    with ThreadPoolExecutor(workers) as pool:
        quiet_jobs = {pool.submit(quiet_threshold, step, level, corner): level for level in LEVELS}
        shaken_jobs = {}
        for job in as_completed(quiet_jobs):
            level = quiet_jobs[job]
            table[level][None] = job.result()
            for phase in phases:
                job = pool.submit(shaken_threshold, step, level, phase, table[level][None], corner)
                shaken_jobs[job] = (level, phase)
        for job, (level, phase) in shaken_jobs.items():
            table[level][phase] = job.result()
    return table


def resolution():
    return GRID_LSB


def code_shift(table):
    """Worst |threshold with the wave - quiet threshold| in LSB over {level: thresholds()}, and its (level, phase)."""
    shifts = {(level, phase): found[phase][0] - found[None][0] for level, found in table.items() for phase in found if phase is not None}
    if not shifts:
        raise ValueError("no threshold was searched")
    worst = max(shifts, key=lambda key: abs(shifts[key]))
    return abs(shifts[worst]), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="search the column's thresholds with and without the supply square wave")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/ripple")))
    parser.add_argument("--phases", type=float, nargs="+", default=list(PHASES_NS),
                        help="rising edges of the wave after the frame start, in ns")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""),
                        help="corner whose expected thresholds start the searches")
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("the ripple bench runs as a signoff command bench, which gives it a model header and a netlist", file=sys.stderr)
        return 1

    def step(level, position, phase):
        label = "quiet" if phase is None else f"phase{phase:g}"
        folder = args.folder / f"level{level}" / label / f"step{position:+.5f}"
        kept = run_step(folder, header, netlist, level, position, phase)
        print(f"level {level:2d} {label:11s} at {position:+.4f} LSB: {'kept' if kept else 'cleared'}", flush=True)
        return kept

    try:
        table = all_thresholds(step, phases=args.phases, corner=args.corner)
        worst, (level, phase) = code_shift(table)
    except (RuntimeError, ValueError, waves.WaveformError) as error:
        print(f"ripple measurement failed: {error}", file=sys.stderr)
        return 1
    print("level  quiet threshold (LSB)  " + "  ".join(f"at {each:5.2f} ns  shift" for each in args.phases))
    for each, found in table.items():
        quiet = sum(found[None]) / 2
        print(f"{each:5d}  {quiet:+21.4f}  "
              + "  ".join(f"{sum(found[p]) / 2:+11.4f}  {found[p][0] - found[None][0]:+5.3f}" for p in args.phases))
    print(f"worst at level {level}, phase {phase:.2f} ns; each shift is within {resolution():.4f} LSB")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU for this corner: {used.ru_utime + used.ru_stime:.1f} s")
    print(f"code_shift_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
