"""Offset of the whole column under mismatch: a bisection for the 31/32 transition, one ngspice process a step."""

import argparse
import os
import resource
import sys
from pathlib import Path

from . import deck, directed, search, transfer, waves

ROW = 0                      # the one row whose weight is set
# SEARCH
# The search starts at the grid point nearest the corner's mean transition and steps outward
# on the 5/16 LSB grid itself (5/16, 5/8, 5/4 LSB), so a sample within 5/16 LSB of the start
# takes two steps and one within 5/8 LSB three. The span stays 2.5 LSB either side of the
# ideal transition. The rounding adds a spread of 0.09 LSB rms, which can only widen the
# 3 sigma figure.
WIDTH_LSB = 0.3125
FIRST_LSB = WIDTH_LSB
SPAN_LSB = 2.5
# Expected transition in LSB: the real-number model's 31/32 transition with each corner's
# parameters from bench model_fit on 2026-12-21 (extracted core, gain unit returned to the
# buffer's mirror node). A stale value costs steps and never moves the grid or the span.
EXPECTED_LSB = {"tt": 0.09, "ss_cold": 0.17, "ff_hot": -0.09}
STEP_NS = 0.5                # largest time step; 0.1 ns moved top minus replica by under 0.01 mV
# d5 takes the MSB decision 0.6 ns after the falling clock edge at tt. It is read 2 ns
# after that edge and the run stops just past the read, since nothing later bears on it.
READ_AFTER_FALL_NS = 2.0
MSB_DELAY_NS = 10.5 * directed.CYCLE_NS + READ_AFTER_FALL_NS
STOP_AFTER_READ_NS = 0.2


def msb_read_ns(frame):
    return directed.frame_start_ns(frame) + MSB_DELAY_NS


def vector(volts):
    weights = [1 if row == ROW else 0 for row in range(directed.ROWS)]
    return ("offset_step", weights, [volts if row == ROW else 1.0 for row in range(directed.ROWS)])


def input_for(offset_lsb, units=transfer.SUM_UNITS):
    """Row input whose ideal summing-node voltage lies offset_lsb from the 31/32 threshold."""
    target = transfer.VCM + offset_lsb * transfer.LSB
    return target * (units + 1) - units * transfer.VCM


def offset_of(volts, units=transfer.SUM_UNITS):
    """Ideal summing-node distance of an input from the 31/32 threshold, in LSB."""
    ideal = (units * transfer.VCM + volts) / (units + 1)
    return (ideal - transfer.VCM) / transfer.LSB


def run_step(folder, header, netlist, volts, frame=0):
    """Whether the MSB trial of the frame was kept (summing node read at or above the threshold) for this row input."""
    stimulus = directed.stimulus([vector(volts)] * (frame + 1))
    read = msb_read_ns(frame)
    path = deck.run(folder, "luzsum column offset step", header, netlist, stimulus, ["d5"], read + STOP_AFTER_READ_NS,
                    step_ns=STEP_NS)
    wave = waves.read(path, ["d5"], until=read * 1e-9)
    return settled_bit(wave["time"], wave["d5"], read * 1e-9)


def settled_bit(time, values, when):
    """Logic level of values at when; fails if it still lies between the rails there."""
    level = waves.threshold(values)
    low, high = float(values.min()), float(values.max())
    value = waves.at(time, values, when)
    if min(value - low, high - value) > 0.1 * (high - low):
        raise waves.WaveformError(f"the decided bit reads {value:.3f} V at {when * 1e9:.3f} ns, still between its levels")
    return value > level


def start_for(corner):
    """Grid point nearest the corner's mean transition, or the ideal one for a corner without a mean."""
    expected = EXPECTED_LSB.get(corner, 0.0)
    return round(expected / WIDTH_LSB) * WIDTH_LSB


def find(step, start=0.0):
    """Transition in LSB, the middle of the last interval; step(offset) tells whether the MSB was kept there."""
    low, high = search.turn(step, start, FIRST_LSB, SPAN_LSB, WIDTH_LSB, limits=(-SPAN_LSB, SPAN_LSB))
    return (low + high) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="find the column's 31/32 transition for one mismatch sample")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "offset_run")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""), help="corner whose mean transition starts the search")
    parser.add_argument("--frame", type=int, default=0, help="frame whose MSB decision is read")
    parser.add_argument("--repeat", action="store_true", default=os.environ.get("SIGNOFF_SEED") == "1",
                        help="repeat the last step, as the first mismatch sample does")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        print("offset search needs a model header and a netlist", file=sys.stderr)
        return 1
    counter = iter(range(1000))
    decisions = []

    def step(offset_lsb):
        kept = run_step(args.folder / f"step{next(counter)}", args.header, args.netlist, input_for(offset_lsb), args.frame)
        print(f"step at {offset_lsb:+.4f} LSB: MSB {'kept' if kept else 'cleared'}")
        decisions.append((offset_lsb, kept))
        return kept

    try:
        transition = find(step, start_for(args.corner))
        if args.repeat:
            # Each step is its own ngspice process, so a repeat must see the same mismatch draw.
            offset_lsb, kept = decisions[-1]
            if step(offset_lsb) != kept:
                print(f"offset search failed: the step at {offset_lsb:+.4f} LSB decided otherwise when repeated", file=sys.stderr)
                return 1
            print("repeated step: same decision")
    except (RuntimeError, waves.WaveformError) as error:
        print(f"offset search failed: {error}", file=sys.stderr)
        return 1
    # The transition lies where the MSB starts to be kept; an ideal column keeps it from 0 LSB up.
    print(f"offset_lsb = {transition:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU for this sample: {used.ru_utime + used.ru_stime:.1f} s in {len(decisions)} steps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
