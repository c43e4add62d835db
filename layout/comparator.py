"""Draws the comparator (StrongARM stage, SR latch, clock gate) as one row of devices under a bundle of met2 tracks."""

import sys
from pathlib import Path

import klayout.db as db

from kit import MET1, MET2, NSDM, NWELL, PSDM, VIA1, label, rect, square, stripe, tap

# TRACKS
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
ROW_TOP = 0.0
# Bottom up. Each matched pair sits between two vss shields, so both of its nets have the same
# neighbours, and no other track lies between them.
TRACKS = ["vss", "inp", "inn", "vss", "drainp", "drainn", "vss", "latchn", "latchp", "vss",
          "tail", "gated", "setp", "setn", "hold", "holdb", "gatedb", "clk", "en", "dec", "vdda"]
PAIRS = [("inp", "inn"), ("drainp", "drainn"), ("latchn", "latchp"), ("setp", "setn")]
WEST = ["inp", "inn"]                                  # the side that faces the CDAC
EAST = ["clk", "en", "dec", "vdda", "vss"]
ISLAND_GAP = 0.4

# DEVICES
# The input pair is ABBA in units of two fingers that share a drain: a row of ABAB would leave the
# two centroids a unit apart, while ABBA puts both in the middle of the row. Every drain contact lies
# between two gates of its own device, so drainp and drainn carry equal junctions. The latch pairs
# have no shared source node (n) or would end on one drain (p), so they are split into islands whose
# drains all sit at island ends.
PAIR = ["tail", "inp", "drainp", "inp", "tail", "inn", "drainn", "inn",
        "tail", "inn", "drainn", "inn", "tail", "inp", "drainp", "inp", "tail"]


def dummy(width, length, kind):
    rail = "vss" if kind == "n" else "vdda"
    return ("stripe", width, length, kind, [rail] * 3)


def islands(width, length, kind, groups):
    items = [dummy(width, length, kind)]
    for terms in groups:
        items += [("gap", ISLAND_GAP), ("stripe", width, length, kind, terms)]
    return items + [("gap", ISLAND_GAP), dummy(width, length, kind)]


ITEMS = [
    ("tap", "p"), ("gap", 0.8),

    # input pair, 4 fingers of 6 um each
    *islands(6.0, 1.0, "n", [PAIR]), ("gap", 1.0),

    # tail, clock gate
    ("stripe", 1.0, 0.15, "n", ["tail", "gated", "vss", "en", None, "clk", "gatedb"]), ("gap", 0.6),
    ("stripe", 1.0, 0.15, "n", ["vss", "gatedb", "gated"]), ("gap", 1.0),
    ("tap", "p"), ("gap", 0.8),

    # latch nfets, A B B A
    *islands(1.0, 0.4, "n", [["drainp", "latchp", "latchn"], ["latchp", "latchn", "drainn"],
                             ["drainn", "latchn", "latchp"], ["latchn", "latchp", "drainp"]]), ("gap", 1.0),

    # SR latch and output, nfets
    ("stripe", 0.5, 0.15, "n", ["setp", "latchn", "vss", "latchp", "setn"]), ("gap", 0.6),
    ("stripe", 0.5, 0.15, "n", ["hold", "setn", "vss", "holdb", "hold"]), ("gap", 0.6),
    ("stripe", 0.5, 0.15, "n", ["holdb", "setp", "vss", "hold", "holdb"]), ("gap", 0.6),
    ("stripe", 0.6, 0.15, "n", ["dec", "holdb", "vss"]), ("gap", 0.8),
    ("tap", "p"), ("gap", 1.6), ("well",), ("tap", "n"), ("gap", 0.8),

    # reset
    ("stripe", 0.5, 0.15, "p", ["drainp", "gated", "vdda", "gated", "drainn"]), ("gap", 0.6),
    ("stripe", 0.5, 0.15, "p", ["latchn", "gated", "vdda", "gated", "latchp"]), ("gap", 0.6),
    ("stripe", 0.5, 0.15, "p", ["tail", "gated", "vdda"]), ("gap", 1.0),

    # latch pfets, A B in one island and B A in the other
    *islands(0.75, 0.3, "p", [["latchn", "latchp", "vdda", "latchn", "latchp"],
                              ["latchp", "latchn", "vdda", "latchp", "latchn"]]), ("gap", 0.8),
    ("tap", "n"), ("gap", 0.8),

    # SR latch and output, pfets
    ("stripe", 1.0, 0.15, "p", ["setp", "latchn", "vdda", "latchp", "setn"]), ("gap", 0.6),
    ("stripe", 1.0, 0.15, "p", ["hold", "holdb", None, "setn", "vdda", "setp", None, "hold", "holdb"]), ("gap", 0.6),
    ("stripe", 1.2, 0.15, "p", ["dec", "holdb", "vdda"]), ("gap", 1.0),

    # clock gate, pfets
    ("stripe", 1.0, 0.15, "p", ["gatedb", "clk", "vdda", "en", "gatedb"]), ("gap", 0.6),
    ("stripe", 1.0, 0.15, "p", ["gated", "gatedb", "vdda", "gatedb", "gated"]),
    ("gap", 0.8), ("tap", "n"), ("gap", 0.4),
]


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comparator")
    heights = {}
    for index, net in enumerate(TRACKS):
        heights.setdefault(net, []).append(ROW_TOP + 1.0 + index * TRACK_PITCH)

    # DEVICES
    x = 0.0
    stubs = []
    taps = []
    wells = []
    runs = []
    for item in ITEMS:
        if item[0] in ("tap", "well"):
            runs.append(None)
        if item[0] == "gap":
            x += item[1]
        elif item[0] == "tap":
            stub, x = tap(cell, x, ROW_TOP, item[1])
            (taps if item[1] == "p" else stubs).append(stub)
            if item[1] == "n":
                wells[-1][1] = x
        elif item[0] == "well":
            wells.append([x, x, 0.0])
        else:
            width, length, kind, terms = item[1:]
            if not runs or runs[-1] is None or runs[-1][0] != kind:
                runs.append([kind, x, x, 0.0])
            found, x, _ = stripe(cell, x, ROW_TOP, width, length, terms, kind, False)
            runs[-1][2:] = [x, max(runs[-1][3], width)]
            stubs += found
            if kind == "p":
                wells[-1][2] = max(wells[-1][2], width)
    right = x

    # one implant over each run of stripes, since the gaps between them are under the implant spacing
    for kind, left, run_right, width in filter(None, runs):
        implant = NSDM if kind == "n" else PSDM
        rect(cell, implant, left - 0.125, ROW_TOP - width - 0.125, run_right + 0.125, ROW_TOP + 0.125)
    for left, well_right, width in wells:
        rect(cell, NWELL, left - 0.65, ROW_TOP - width - 0.65, well_right + 0.65, ROW_TOP + 0.6)

    # MET1 STUBS
    # Device stubs end on their net's lowest track. Substrate tap stubs rise through every vss
    # track, which ties the shields together.
    extent = {}
    for stub_x, net, low, _ in stubs:
        y = heights[net][0]
        rect(cell, MET1, stub_x - 0.13, low, stub_x + 0.13, y + 0.16)
        square(cell, VIA1, stub_x, y, 0.15)
        extent.setdefault(net, []).append(stub_x)
    for stub_x, net, low, _ in taps:
        rect(cell, MET1, stub_x - 0.13, low, stub_x + 0.13, heights["vss"][-1] + 0.16)
        for y in heights["vss"]:
            square(cell, VIA1, stub_x, y, 0.15)

    # MET2 TRACKS
    spans = {net: [min(xs) - 0.2, max(xs) + 0.2] for net, xs in extent.items()}
    for first, second in PAIRS:
        union = [min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1])]
        spans[first] = spans[second] = union
    for net in WEST:
        spans[net][0] = 0.0
    for net in EAST:
        spans[net][1] = right
    spans["vss"] = [0.0, right]
    for net, ys in heights.items():
        for y in ys:
            rect(cell, MET2, spans[net][0], y - TRACK_WIDTH / 2, spans[net][1], y + TRACK_WIDTH / 2)

    # PORTS
    for net in WEST:
        label(cell, MET2, net, 0.15, heights[net][0])
    for net in EAST:
        label(cell, MET2, net, right - 0.15, heights[net][-1])

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = cell.bbox()
    print(f"comparator: {box.width() * 1e-3:.2f} x {box.height() * 1e-3:.2f} um, "
          f"{box.width() * box.height() * 1e-6:.0f} um2")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"))
