"""Draws the buffer (input pair and mirror in common centroid, tail and bias beside them) into a GDS file."""

import sys
from pathlib import Path

import klayout.db as db

from kit import (MET1, MET2, MET3, MET4, NWELL, VIA1, VIA2, VIA3, label, nm, rect, square, stripe, tap_column)

TRACK_WIDTH = 0.3

# DEVICES
# The pair is ABBA and the mirror ABBA in two-finger units. Every stripe ends in a dummy whose gate,
# drain and source share the end contact's net, so LVS drops it and it loads that net with little more
# than a junction. Pair and mirror share one gate pitch and the pair sits two contacts in, so their
# contacts line up and the stubs between them never cross.
PAIR_WIDTH = 12.0     # two fingers of xm1 and of xm2, 24/2 um each
MIRROR_WIDTH = 10.75  # four fingers of xm3 and of xm4, 43/2 um each
TAIL_WIDTH = 8.0      # xmb and the seven fingers of xmt
PAIR_TERMS = ["mirror", "mirror", "mirror", "inp", "tail", "inn", "out", "inn", "tail", "inp", "mirror", "mirror",
              "mirror"]
MIRROR_TERMS = (["vdda", "vdda", "vdda", "mirror", "mirror", "mirror"] + ["vdda", "mirror", "out", "mirror"] * 2
                + ["vdda", "mirror", "mirror", "mirror", "vdda", "vdda", "vdda"])
TAIL_TERMS = ["ibias", "ibias", "ibias"] + ["ibias", "vss", "ibias", "tail"] * 4 + ["tail", "tail"]

layout = db.Layout()
layout.dbu = 0.001


def flipped_stripe(top, name, x0, bottom, width, length, terms, kind, lvt, below):
    """A stripe drawn with its gate contacts underneath, as an instance mirrored about y = bottom + width."""
    cell = layout.create_cell(name)
    stubs, right, gates = stripe(cell, x0, width, width, length, terms, kind, lvt, below)
    axis = bottom + width
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 0, nm(axis))))
    return [(x, net, axis - high, axis - low) for x, net, low, high in stubs], right, gates


def route(cell, stubs, tracks):
    """Runs each stub in met1 to its net's met2 track; returns the x of every drop by net and track."""
    drops = {}
    for x, net, low, high in stubs:
        y = tracks[net]
        rect(cell, MET1, x - 0.13, min(low, y - 0.16), x + 0.13, max(high, y + 0.16))
        square(cell, VIA1, x, y, 0.15)
        drops.setdefault((net, y), []).append(x)
    return drops


def track(cell, y, xs):
    rect(cell, MET2, min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)


def draw(path):
    top = layout.create_cell("buffer")
    left_tap = 0.7
    mirror_x = left_tap + 1.21
    pair_x = mirror_x + 5.0

    # INPUT PAIR, gates facing the bottom edge where the summing line arrives
    pair_bottom = 2.5
    pair_top = pair_bottom + PAIR_WIDTH
    pair_stubs, pair_right, pair_gates = flipped_stripe(top, "buffer_pair", pair_x, pair_bottom, PAIR_WIDTH, 2.0,
                                                        PAIR_TERMS, "n", True, {"tail", "mirror", "out"})
    below_pair = {"vss": pair_bottom - 1.0, "inn": pair_bottom - 1.5, "inp": pair_bottom - 2.0}
    above_pair = {"tail": pair_top + 1.0, "out": pair_top + 1.5, "mirror": pair_top + 2.0}
    pair_taps = [tap_column(top, pair_x - 1.21, pair_bottom, pair_top, "p")]

    # TAIL AND BIAS, beside the pair
    tail_x = pair_right + 2.0
    tail_stubs, tail_right, _ = stripe(top, tail_x + 1.21, pair_top, TAIL_WIDTH, 1.0, TAIL_TERMS, "n", False, {"vss"})
    tail_taps = [tap_column(top, x, pair_top - TAIL_WIDTH, pair_top, "p") for x in (tail_x, tail_right + 0.8)]
    beside = {"vss": below_pair["vss"], "tail": above_pair["tail"], "ibias": pair_top + 1.5}

    # MIRROR, over the pair in its own well
    mirror_bottom = pair_top + 3.2
    mirror_top = mirror_bottom + MIRROR_WIDTH
    mirror_stubs, mirror_right, _ = stripe(top, mirror_x, mirror_top, MIRROR_WIDTH, 2.0, MIRROR_TERMS, "p", True,
                                           {"mirror", "out"})
    well_taps = [tap_column(top, x, mirror_bottom, mirror_top, "n") for x in (left_tap, mirror_right + 0.8)]
    rect(top, NWELL, left_tap - 0.65, mirror_bottom - 0.65, mirror_right + 1.86, mirror_top + 0.6)
    above_mirror = {"vdda": mirror_top + 1.0}
    mirror_tracks = {"mirror": above_pair["mirror"], "out": above_pair["out"]} | above_mirror

    # STUBS AND TRACKS
    drops = {}
    for stubs, tracks in ((pair_stubs + pair_taps, below_pair | above_pair),
                          (tail_stubs + tail_taps, beside),
                          (mirror_stubs + well_taps, mirror_tracks)):
        for key, xs in route(top, stubs, tracks).items():
            drops.setdefault(key, []).extend(xs)
    west = 0.0
    east = tail_right + 1.21 + 0.6
    pins = below_pair | above_pair
    for net in ("inn", "out", "mirror"):
        drops[net, pins[net]].append(west + 0.2)
    drops["ibias", beside["ibias"]].append(east - 0.2)
    drops["vdda", above_mirror["vdda"]] += [west + 0.2, east - 0.2]
    drops["vss", below_pair["vss"]] += [west + 0.2, east - 0.2]
    for (_, y), xs in drops.items():
        track(top, y, xs)

    # INPUT
    # One via stack at the middle of the inp track, straight down to a met4 pad on the bottom edge.
    inp_x = (pair_gates[1] + pair_gates[4]) / 2
    inp_y = below_pair["inp"]
    square(top, VIA2, inp_x, inp_y, 0.2)
    square(top, MET3, inp_x, inp_y, 0.8)
    square(top, VIA3, inp_x, inp_y, 0.2)
    square(top, MET4, inp_x, inp_y, 0.8)

    # PORTS
    label(top, MET4, "inp", inp_x, inp_y)
    for net in ("inn", "out", "mirror"):
        label(top, MET2, net, west + 0.15, pins[net])
    label(top, MET2, "ibias", east - 0.15, beside["ibias"])
    label(top, MET2, "vdda", west + 0.15, above_mirror["vdda"])
    label(top, MET2, "vss", east - 0.15, below_pair["vss"])

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    bbox = top.bbox()
    print(f"buffer: {bbox.width() * 1e-3:.2f} x {bbox.height() * 1e-3:.2f} um")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/buffer.gds"))
