"""Draws the comparator (StrongARM stage, SR latch, clock gate) as stacked rows of devices with a bundle of met2 tracks between each two rows."""

import sys
from pathlib import Path

import klayout.db as db

from kit import MET1, MET2, MET3, NSDM, NWELL, PSDM, VIA1, VIA2, label, nm, rect, square, stripe, tap

# PLAN
# The decision waits for the tail to discharge the tail, drain and latch nodes, so every fF of their
# wiring adds to it. The rows are stacked so that these nets stay short: the input pair with the tail
# track under it, the clock gate beside it and the drains over it, the latch nfets right above the
# drains and the latch pfets mirrored over the latch tracks, each latch row with its half of the SR
# latch. met3 risers at the east side join the nets that reach more than one bundle.
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
RISER_WIDTH = 0.4
RISER_PITCH = 0.8
ISLAND_GAP = 0.4
SEARCH_STEP = 0.05    # row offset step while looking for a place where no two stubs meet
SEARCH_COUNT = 200

# TRACKS
# Bottom up within each bundle; None leaves a track empty. Each matched pair is mirrored about its
# middle, so both nets of a pair see the same neighbours. The latch and SR latch nets have a track in
# each half of the latch bundle, one for each row, joined east of their devices, since stubs from both
# rows could not share a track without meeting. Swapping the sides and turning the latch bundle upside
# down gives the same bundle, so gated couples alike to both sides. latchn and latchp sit two
# tracks apart, with dec between them where it runs, since every fF between the cross-coupled
# nodes counts twice against regeneration (1 um apart they shared 4.6 fF, 2 um apart 3.8 fF).
TAIL_TRACKS = ["tail"]
DRAIN_TRACKS = ["vss", "inp", "inn", "vss", "clk", "en", "gatedb", "gated", "vdda", "vss", None, "drainp", None,
                "drainn", None, "vss"]
LATCH_TRACKS = ["latchn", None, "dec", None, "latchp", None, "hold", "setp", "holdb", "setn", None, "gated", None,
                "setp", "hold", "setn", "holdb", None, "latchn", None, "dec", None, "latchp"]
PAIRS = [("inp", "inn"), ("drainp", "drainn"), ("latchn", "latchp"), ("setp", "setn"), ("hold", "holdb")]
# Stubs of the lower net of these pairs run on to the upper net's track, for equal length. The
# cross-coupled pairs are left out: crossing each other's track would add to the capacitance between
# them, which slows regeneration twice over.
EXTENDED = PAIRS[:2]
# Beside a gated stub the latch stubs run on to the farther latch track as well, since gated rises
# as the decision starts and any difference in its coupling to the two latch nodes reads as offset.
GATED_SIDE = 0.7
RISERS = ["gated", "vdda", "vss"]
WEST = ["inp", "inn"]                                  # the side that faces the CDAC
EAST = ["clk", "en", "dec"]

# DEVICES
# The input pair is ABBA BAAB in units of two fingers that share a drain. Both centroids lie in the
# middle of the row, and each side has one unit at an end of the row. With ABBA alone the units at the
# ends were both inp's, and their drain and gate stubs took about 0.2 fF more to vss than inn's, which
# read as +0.7 mV of offset. Every drain contact lies between two gates of its own device, so drainp
# and drainn carry equal junctions. The latch pairs cannot share a diffusion that way, so they are
# islands that end on the latch's drains (or the first stage's), with dummies placed so that every
# island end faces a dummy or the other side's island: the first stage's drains face dummies, latchn
# faces latchp.
UNIT_P = ["tail", "inp", "drainp", "inp"]
UNIT_N = ["tail", "inn", "drainn", "inn"]
PAIR = [*UNIT_P, *UNIT_N, *UNIT_N, *UNIT_P, *UNIT_N, *UNIT_P, *UNIT_P, *UNIT_N, "tail"]
PAIR_WIDTH = 3.0
LATCH_N = ["drainp", "latchp", "latchn"]
LATCH_N_MIRROR = ["latchp", "latchn", "drainn"]
LATCH_P = ["latchn", "latchp", "vdda", "latchn", "latchp"]


def islands(width, length, kind, groups):
    """Stripes ISLAND_GAP apart; a group of None is a dummy with every terminal on its rail."""
    items = []
    for terms in groups:
        if terms is None:
            terms = ["vss" if kind == "n" else "vdda"] * 3
        items += [("stripe", width, length, kind, terms), ("gap", ISLAND_GAP)]
    return items[:-1]


def well(items):
    """pfets in an n-well with a tap at each end; the gaps keep ndiff 0.95 um from the well."""
    return [("gap", 0.95), ("well",), ("gap", 0.65), ("tap", "n"), ("gap", 0.8), *items,
            ("gap", 0.8), ("tap", "n"), ("gap", 0.65), ("end",)]


# ROWS
# Each row is drawn with its gates toward its heads bundle; nets in far leave the other way, to the
# far bundle, and so do the row's tap stubs when taps says so.
PAIR_ROW = [
    ("tap", "p"), ("gap", 0.8),
    *islands(PAIR_WIDTH, 1.0, "n", [None, PAIR, None]), ("gap", 0.6),
    ("stripe", 1.25, 0.15, "n", ["tail", "gated", "vss", "gated", "tail"]), ("gap", 0.6),
    ("stripe", 1.5, 0.15, "n", ["gated", "gatedb", "vss", "gatedb", "gated"]), ("gap", 0.6),
    ("stripe", 3.0, 0.15, "n", ["gatedb", "clk", None, "en", "vss"]), ("gap", 0.8),
    ("tap", "p"),
    *well([
        ("stripe", 0.5, 0.15, "p", ["drainp", "gated", "vdda", "gated", "drainn"]), ("gap", 0.6),
        ("stripe", 0.5, 0.15, "p", ["vdda", "gated", "tail"]), ("gap", 0.6),
        ("stripe", 3.0, 0.15, "p", ["gated", "gatedb", "vdda", "gatedb", "gated"]), ("gap", 0.6),
        ("stripe", 3.0, 0.15, "p", ["gatedb", "clk", "vdda", "en", "gatedb"]),
    ]),
]

LATCH_N_ROW = [
    ("tap", "p"), ("gap", 0.8),
    *islands(1.0, 0.2, "n", [None, LATCH_N, LATCH_N_MIRROR, None, LATCH_N_MIRROR[::-1], LATCH_N[::-1], None]), ("gap", 0.6),
    ("stripe", 0.5, 0.15, "n", ["setp", "latchn", "vss", "latchp", "setn"]), ("gap", 0.6),
    ("stripe", 1.5, 0.15, "n", ["hold", "setn", "vss", "holdb", "hold"]), ("gap", 0.6),
    ("stripe", 1.5, 0.15, "n", ["holdb", "setp", "vss", "hold", "holdb"]), ("gap", 0.6),
    ("stripe", 1.8, 0.15, "n", ["dec", "holdb", "vss"]), ("gap", 0.8),
    ("tap", "p"),
]

LATCH_P_ROW = well([
    ("stripe", 0.5, 0.15, "p", ["latchn", "gated", "vdda", "gated", "latchp"]), ("gap", 0.6),
    *islands(0.75, 0.15, "p", [None, LATCH_P, None, LATCH_P[::-1], None]), ("gap", 0.6),
    ("stripe", 2.0, 0.15, "p", ["setp", "latchn", "vdda", "latchp", "setn"]), ("gap", 0.6),
    ("stripe", 3.0, 0.15, "p", ["hold", "holdb", None, "setn", "vdda", "setp", None, "hold", "holdb"]), ("gap", 0.6),
    ("stripe", 3.6, 0.15, "p", ["dec", "holdb", "vdda"]),
])[1:]


def place(cell, items, far):
    """Draws a row with its diffusion tops on y = 0 and gates above; returns stubs, right edge and depth.

    Stubs are (x, net, low, high, away): away is True for those that leave downward, from the lowest
    contact of a net in far, or over its own diffusion for a gate on such a net (dummies).
    """
    x = 0.0
    stubs = []
    runs = []
    wells = []
    depth = well_depth = 0.84
    for item in items:
        if item[0] == "gap":
            x += item[1]
        elif item[0] == "well":
            wells.append([x, x])
        elif item[0] == "end":
            wells[-1][1] = x
        elif item[0] == "tap":
            runs.append(None)
            (stub_x, net, low, high), x = tap(cell, x, 0.0, item[1])
            stubs.append((stub_x, net, low, high, "tap"))
        else:
            width, length, kind, terms = item[1:]
            depth = max(depth, width)
            if not runs or runs[-1] is None:
                runs.append([kind, x, x, 0.0])
            found, x, _ = stripe(cell, x, 0.0, width, length, terms, kind, False, far)
            runs[-1][2:] = [x, max(runs[-1][3], width)]
            stubs += [(stub_x, net, low, high, net in far) for stub_x, net, low, high in found]
            if kind == "p":
                well_depth = max(well_depth, width)

    # one implant over each run of stripes, since the gaps between them are under the implant spacing
    for kind, left, right, width in filter(None, runs):
        rect(cell, NSDM if kind == "n" else PSDM, left - 0.125, -width - 0.125, right + 0.125, 0.125)
    for left, right in wells:
        rect(cell, NWELL, left, -well_depth - 0.65, right, 0.6)
    return stubs, x, depth


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator")

    # BUNDLE HEIGHTS
    # tail under the pair, drains over it, latch bundle over the latch nfets
    tail_y = -PAIR_WIDTH - 0.6
    latch_n_depth = max(item[1] for item in LATCH_N_ROW if item[0] == "stripe")
    latch_n_top = 1.0 + (len(DRAIN_TRACKS) - 1) * TRACK_PITCH + max(1.5, latch_n_depth + 0.5)
    latch_base = latch_n_top + 1.0
    mirror = latch_base + (len(LATCH_TRACKS) - 1) * TRACK_PITCH + 1.0
    bundles = {}
    for name, base, names in (("tail", tail_y, TAIL_TRACKS), ("drain", 1.0, DRAIN_TRACKS),
                              ("latch", latch_base, LATCH_TRACKS)):
        bundles[name] = {}
        for index, net in enumerate(names):
            if net:
                bundles[name].setdefault(net, []).append(base + index * TRACK_PITCH)

    # ROWS
    # (cell, items, far nets, diffusion top, mirrored, heads bundle, far bundle, taps go far)
    rows = [
        ("comparator_pair", PAIR_ROW, {"tail"}, 0.0, False, "drain", "tail", False),
        ("comparator_latch_n", LATCH_N_ROW, {"drainp", "drainn", "vss"}, latch_n_top, False, "latch", "drain", True),
        ("comparator_latch_p", LATCH_P_ROW, {"vdda"}, mirror, True, "latch", "rail", True),
    ]
    placed = []
    right = 0.0
    rail_y = None
    for name, items, far, row_y, mirrored, heads, away_bundle, taps_far in rows:
        cell = layout.create_cell(name)
        found, width, depth = place(cell, items, far)
        if mirrored:
            rail_y = row_y + depth + 0.6
        sign = -1 if mirrored else 1
        candidates = []
        gated_x = [stub_x for stub_x, net, *_ in found if net == "gated"]
        for stub_x, net, low, high, away in found:
            if away == "tap":
                away = taps_far
            bundle = away_bundle if away else heads
            above = (sign > 0) != bool(away)    # the bundle lies above the row
            if bundle == "rail":
                own = end = rail_y
            else:
                own = bundles[bundle][net][0 if above else -1]
                end = own
                extended = EXTENDED
                if any(abs(stub_x - x) < GATED_SIDE for x in gated_x):
                    extended = EXTENDED + [("latchn", "latchp")]
                for first, second in extended:
                    if net in (first, second) and first in bundles[bundle] and second in bundles[bundle]:
                        other = bundles[bundle][second if net == first else first][0 if above else -1]
                        end = max(own, other) if above else min(own, other)
            start = row_y + sign * (high if away else low)
            if end > start:
                candidates.append((stub_x, net, start, end + 0.16, own))
            else:
                candidates.append((stub_x, net, end - 0.16, start, own))

        # OFFSET SEARCH
        # The first offset, in steps of SEARCH_STEP, at which no stub meets one already placed.
        for step in range(SEARCH_COUNT):
            shift = step * SEARCH_STEP
            clash = any(abs(x1 + shift - x2) < 0.4 and low1 < high2 + 0.14 and low2 < high1 + 0.14
                        for x1, _, low1, high1, _ in candidates for x2, _, low2, high2, _ in placed)
            if not clash:
                break
        assert not clash, f"no place for {name} within {SEARCH_COUNT} steps"
        trans = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, nm(shift), nm(row_y))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed += [(x + shift, net, low, high, y) for x, net, low, high, y in candidates]
        right = max(right, shift + width)

    # MET1 STUBS
    extent = {}
    for x, net, low, high, y in placed:
        rect(top, MET1, x - 0.13, low, x + 0.13, high)
        square(top, VIA1, x, y, 0.15)
        extent.setdefault((net, y), []).append(x)

    # MET2 TRACKS AND MET3 RISERS
    # vss tracks run the full width, as shields, and every track of a net in RISERS reaches its riser.
    riser_x = {net: right + 1.0 + index * RISER_PITCH for index, net in enumerate(RISERS)}
    east = right + 1.0 + len(RISERS) * RISER_PITCH
    spans = {}
    for bundle in bundles.values():
        for net, ys in bundle.items():
            for y in ys:
                xs = extent.get((net, y), [])
                if net in RISERS:
                    xs = xs + [riser_x[net]]
                spans[net, y] = [min(xs) - 0.2, max(xs) + 0.2]
                if net in WEST or net == "vss":
                    spans[net, y][0] = 0.0
                if net in EAST:
                    spans[net, y][1] = east
    for first, second in PAIRS:
        for bundle in bundles.values():
            for end in (0, -1) if first in bundle and second in bundle else ():
                keys = [(first, bundle[first][end]), (second, bundle[second][end])]
                union = [min(spans[key][0] for key in keys), max(spans[key][1] for key in keys)]
                for key in keys:
                    spans[key] = list(union)
    # JOINS
    # A met3 line east of each net's devices joins its two tracks; both nets of a pair run to the
    # farther of their two joins.
    join_x = {}
    for first, second in [("latchn", "latchp"), ("setp", "setn"), ("hold", "holdb"), ("dec", None)]:
        nets = [net for net in (first, second) if net]
        reach = max(spans[net, y][1] for net in nets for y in bundles["latch"][net])
        for index, net in enumerate(nets):
            join_x[net] = reach + 0.2 + index * RISER_PITCH
        for net in nets:
            for y in bundles["latch"][net]:
                spans[net, y][1] = max(join_x[net] for net in nets) + 0.2
    for net, x in join_x.items():
        ys = bundles["latch"][net]
        rect(top, MET3, x - RISER_WIDTH / 2, ys[0] - 0.2, x + RISER_WIDTH / 2, ys[-1] + 0.2)
        for y in ys:
            square(top, VIA2, x, y, 0.2)
    levels = {net: [] for net in RISERS}
    for (net, y), (x1, x2) in spans.items():
        rect(top, MET2, x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        if net in RISERS:
            levels[net].append(y)
    levels["vdda"].append(rail_y)
    rect(top, MET2, min(x for x, *_, y in placed if y == rail_y) - 0.2, rail_y - TRACK_WIDTH / 2,
         riser_x["vdda"] + 0.2, rail_y + TRACK_WIDTH / 2)
    for net, x in riser_x.items():
        rect(top, MET3, x - RISER_WIDTH / 2, min(levels[net]) - 0.2, x + RISER_WIDTH / 2, max(levels[net]) + 0.2)
        for y in levels[net]:
            square(top, VIA2, x, y, 0.2)

    # PORTS
    for net in WEST:
        label(top, MET2, net, 0.15, bundles["drain"][net][0])
    for net in EAST:
        label(top, MET2, net, east - 0.15, (bundles["drain"] | bundles["latch"])[net][0])
    for net in ("vdda", "vss"):
        label(top, MET3, net, riser_x[net], min(levels[net]), 0.4)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = top.bbox()
    print(f"comparator: {box.width() * 1e-3:.2f} x {box.height() * 1e-3:.2f} um, "
          f"{box.width() * box.height() * 1e-6:.0f} um2")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"))
