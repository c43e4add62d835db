"""Draws the CDAC (bit switches, track timing, 65-unit array and its mirrored replica) into a GDS file."""

import math
import sys
from pathlib import Path

import klayout.db as db

from kit import (CAPM, PITCH, MET1, MET2, MET3, MET4, NWELL, VIA1, VIA2, VIA3, cuts, label, nm, rect, square, stripe, tap)

# DEVICE ROW
TOP = 0.0             # top edge of every diffusion
FINGER = 12.0         # widest finger; each device is split into as few fingers as this allows
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
FIRST_TRACK = 1.0     # above TOP, clear of the gate contacts
WELL_GAP = 2.8        # between wells on different nets
TAP_REACH = 12.0      # farthest diffusion from a tap, inside the 15 um latch-up rule

# ARRAY
UNIT = 1.85           # cap_mim_m3_1, 8 fF
GAIN_UNIT = 1.64
PITCH_X = 3.7
PITCH_Y = 3.8
PLATE = 0.14          # met3 beyond capm
TAB = 0.4             # met3 below each plate, where the via2 to its line lands clear of capm
TAB_VIA = 1.28        # via2 centre below the unit's centre
TAB_HALF = 1.25
LINE_PITCH = 0.68     # met2 lines under a column, one for each net in it
LINE_WIDTH = 0.3
RISER = 0.37          # met3 from the lines down to the tracks
TOP_LINE = 0.4        # met4 over each unit row
EXIT_DROP = 2.6       # met3 risers start this far below the ring's centre line

# COMMON CENTROID PATTERN, bottom row first
# 5 to 0 the bits, D the dummy unit, G the gain unit
PATTERN = [
    "5454521254545",
    "535453G354535",
    "5454550554545",
    "535453D354535",
    "5454521254545",
]
MAIN_NETS = {"5": "b5", "4": "b4", "3": "b3", "2": "b2", "1": "b1", "0": "b0", "D": "bd", "G": "g"}
# The replica's 58 units sit where the bits 5, 4, 3, 0 and the dummy sit, its 6 on vrefp where bits 2 and 1 do.
REPLICA_NETS = {"5": "r", "4": "r", "3": "r", "0": "r", "D": "r", "2": "rp", "1": "rp", "G": "rg"}

layout = db.Layout()
layout.dbu = 0.001


# DEVICES
def device(name, kind, lvt, width, length, drain, gate, source, well=None):
    return {"name": name, "kind": kind, "lvt": lvt, "width": width, "length": length,
            "drain": drain, "gate": gate, "source": source, "well": well}


def bit_slice(tag, k, s, vin, d, boost=1.0):
    """Devices of one cdac_bit instance; local nets carry the tag."""
    def local(net):
        return f"{tag}.{net}"
    logic = [
        device("mdn", "n", False, 0.5 * s, 0.15, local("d_b"), d, "vss"),
        device("mpn1", "n", False, 0.5 * s, 0.15, local("selp"), "bot_on", "vss"),
        device("mpn2", "n", False, 0.5 * s, 0.15, local("selp"), local("d_b"), "vss"),
        device("mnn1", "n", False, 0.5 * s, 0.15, local("seln"), "bot_on", "vss"),
        device("mnn2", "n", False, 0.5 * s, 0.15, local("seln"), d, "vss"),
        device("mpbn", "n", False, 0.5 * s * boost, 0.15, local("selp_b"), local("selp"), "vss"),
        device("mdp", "p", False, 1.0 * s, 0.15, local("d_b"), d, "vdda", "vdda"),
        device("mpp1", "p", False, 2.0 * s, 0.15, local("selp_mid"), "bot_on", "vdda", "vdda"),
        device("mpp2", "p", False, 2.0 * s, 0.15, local("selp"), local("d_b"), local("selp_mid"), "vdda"),
        device("mnp1", "p", False, 2.0 * s, 0.15, local("seln_mid"), "bot_on", "vdda", "vdda"),
        device("mnp2", "p", False, 2.0 * s, 0.15, local("seln"), d, local("seln_mid"), "vdda"),
        device("mpbp", "p", False, 1.0 * s * boost, 0.15, local("selp_b"), local("selp"), "vdda", "vdda"),
    ]
    switches = [
        device("min", "n", True, 0.84 * k, 0.15, local("bot"), "bot_on", vin),
        device("mnn", "n", True, 1.68 * k, 0.15, local("bot"), local("seln"), "vrefn"),
        device("mip", "p", True, 1.68 * k, 0.35, local("bot"), "bot_on_b", vin, "vrefp"),
        device("mpp", "p", True, 2.52 * k, 0.35, local("bot"), local("selp_b"), "vrefp", "vrefp"),
    ]
    return logic + switches


def gain_slice(tag, vin, ret):
    def local(net):
        return f"{tag}.{net}"
    return [
        device("mvn", "n", False, 0.5, 0.15, local("selv"), "bot_on", "vss"),
        device("mvbn", "n", False, 0.5, 0.15, local("selv_b"), local("selv"), "vss"),
        device("min", "n", True, 0.84, 0.15, local("bot"), "bot_on", vin),
        device("mvcn", "n", True, 1.68, 0.15, local("bot"), local("selv"), ret),
        device("mvp1", "p", False, 2.0, 0.15, local("selv_mid"), "bot_on", "vdda", "vdda"),
        device("mvp2", "p", False, 2.0, 0.15, local("selv"), "vss", local("selv_mid"), "vdda"),
        device("mvbp", "p", False, 1.0, 0.15, local("selv_b"), local("selv"), "vdda", "vdda"),
        device("mvcp", "p", True, 3.36, 0.35, local("bot"), local("selv_b"), ret, "vdda"),
        device("mip", "p", True, 1.68, 0.35, local("bot"), "bot_on_b", vin, "vrefp"),
    ]


def timing_slice():
    """Track timing and the top and replica switches."""
    pairs = [
        ("mt1", "track_b", "track", 2.0), ("mt2", "track_d1", "track_b", 0.42), ("mt3", "track_d2", "track_d1", 0.42),
        ("mt4", "track_t", "track_d2", 1.0), ("md1", "delay1", "track_t", 0.42), ("md2", "delay2", "delay1", 0.42),
        ("md3", "bot_on_b", "delay2", 4.0), ("md4", "bot_on", "bot_on_b", 3.0),
    ]
    found = [device(f"{name}n", "n", False, width, 0.15, out, gate, "vss") for name, out, gate, width in pairs]
    found += [
        device("mtn", "n", True, 2.0, 0.15, "top", "track_t", "vcm"),
        device("mrn", "n", True, 2.0, 0.15, "rep", "track_t", "vcm"),
    ]
    found += [device(f"{name}p", "p", False, 2 * width, 0.15, out, gate, "vdda", "vdda") for name, out, gate, width in pairs]
    found += [
        device("mtp", "p", True, 6.0, 0.35, "top", "track_b", "vcm", "vdda"),
        device("mrp", "p", True, 6.0, 0.35, "rep", "track_b", "vcm", "vdda"),
    ]
    return found


MAIN_SLICES = [
    ("b5", bit_slice("b5", 32, 16, "vin", "d5", 1.5)),
    ("b4", bit_slice("b4", 16, 8, "vin", "d4")),
    ("b3", bit_slice("b3", 8, 4, "vin", "d3")),
    ("b2", bit_slice("b2", 4, 2, "vin", "d2")),
    ("b1", bit_slice("b1", 2, 1, "vin", "d1")),
    ("b0", bit_slice("b0", 1, 1, "vin", "d0")),
    ("bd", bit_slice("bd", 1, 1, "vin", "vss")),
    ("g", gain_slice("g", "vin", "ret")),
]
REPLICA_SLICES = [
    ("rg", gain_slice("rg", "vcm", "vcm")),
    ("rp", bit_slice("rp", 6, 1, "vrefp", "vdda")),
    ("r", bit_slice("r", 58, 1, "vrefn", "vss")),
]


def fingers(dev):
    """Terms of one stripe: source, gate, drain, gate, source ... with the finger width on the 5 nm grid."""
    count = max(1, math.ceil(dev["width"] / FINGER - 1e-9))
    width = round(dev["width"] / count, 2)   # on the 10 nm grid, so the contact column stays on the 5 nm one
    terms = [dev["source"]]
    for index in range(count):
        terms += [dev["gate"], dev["drain"] if index % 2 == 0 else dev["source"]]
    return width, terms


# ROW
def draw_row(cell, slices):
    """Places every slice left to right: substrate tap, nfets, then one well for each well net.

    Returns the met1 stubs as (x, net, y_low, y_high), the row's right edge and the number of gates.
    """
    x = 0.0
    stubs = []
    gates = 0
    for _, devices in slices:
        stub, x = tap(cell, x, TOP, "p")
        stubs.append(stub)
        x += 0.8
        last_tap = x
        for dev in [dev for dev in devices if dev["kind"] == "n"]:
            width, terms = fingers(dev)
            if x + len(terms) * PITCH - last_tap > TAP_REACH:
                stub, x = tap(cell, x, TOP, "p")
                stubs.append(stub)
                last_tap = x
                x += 0.8
            found, x, placed = stripe(cell, x, TOP, width, dev["length"], terms, "n", dev["lvt"])
            stubs += found
            gates += len(placed)
            x += 1.0
        x += 0.6
        for well in ("vdda", "vrefp"):
            members = [dev for dev in devices if dev["kind"] == "p" and dev["well"] == well]
            if not members:
                continue
            left = x
            deepest = 0.0
            last_tap = x
            for dev in members:
                width, terms = fingers(dev)
                if x + len(terms) * PITCH - last_tap > TAP_REACH:
                    x -= 0.2
                    stub, x = tap(cell, x, TOP, "n")
                    stubs.append((stub[0], well, stub[2], stub[3]))
                    last_tap = x
                    x += 0.8
                found, x, placed = stripe(cell, x, TOP, width, dev["length"], terms, "p", dev["lvt"])
                stubs += found
                gates += len(placed)
                deepest = max(deepest, width)
                x += 1.0
            x -= 0.2
            stub, x = tap(cell, x, TOP, "n")
            stubs.append((stub[0], well, stub[2], stub[3]))
            rect(cell, NWELL, left - 0.65, TOP - max(deepest, 0.84) - 0.65, x + 0.65, TOP + 0.6)
            x += WELL_GAP - 0.65 + 0.65
        x += 0.4
    return stubs, x, gates


def assign_tracks(extent, fixed):
    """Track index for every net: nets in fixed keep theirs, the others share rows where their spans do not meet."""
    slots = dict(fixed)
    ends = {}
    for net, index in fixed.items():
        ends.setdefault(index, []).append(extent[net])
    for net in sorted((net for net in extent if net not in fixed), key=lambda net: extent[net][0]):
        low, high = extent[net]
        index = len(fixed)
        while any(not (high + 1.0 < a or low - 1.0 > b) for a, b in ends.get(index, [])):
            index += 1
        slots[net] = index
        ends.setdefault(index, []).append((low, high))
    return slots


# ARRAY
def unit_nets(pattern_nets):
    """Net of every array position (column, row), ring excluded."""
    return {(column, row): pattern_nets[PATTERN[row][column]] for row in range(len(PATTERN)) for column in range(len(PATTERN[0]))}


def draw_array(cell, origin_x, origin_y, nets, mirrored, plate_net):
    """One array with its ring; returns {net: [x of each riser]}, the exit x of the plate net and the array's box."""
    columns, rows = len(PATTERN[0]), len(PATTERN)

    def centre(column, row):
        shown = columns - 1 - column if mirrored else column
        return origin_x + (shown + 1.5) * PITCH_X, origin_y + (row + 1.5) * PITCH_Y

    half = UNIT / 2 + PLATE
    # RING
    ring = db.Region()
    ring_units = [(column, row) for column in range(-1, columns + 1) for row in (-1, rows)]
    ring_units += [(column, row) for column in (-1, columns) for row in range(rows)]
    low_x, low_y = centre(-1 if not mirrored else columns, -1)
    high_x, high_y = centre(columns if not mirrored else -1, rows)
    for x1, y1, x2, y2 in [
        (low_x - half, low_y - half - TAB, high_x + half, low_y + half),
        (low_x - half, high_y - half - TAB, high_x + half, high_y + half),
        (low_x - half, low_y - half, low_x + half, high_y + half),
        (high_x - half, low_y - half, high_x + half, high_y + half),
    ]:
        ring.insert(db.Box(nm(min(x1, x2)), nm(y1), nm(max(x1, x2)), nm(y2)))
    cell.shapes(layout.layer(*MET3)).insert(ring.merged())
    for column, row in ring_units:
        x, y = centre(column, row)
        rect(cell, CAPM, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
        square(cell, VIA3, x, y, 0.2)
        # tie the top plate to the ring's met3, outward
        if row == -1:
            target = (x, y - UNIT / 2 - 0.245)
        elif row == rows:
            target = (x + PITCH_X / 2 if x < (low_x + high_x) / 2 else x - PITCH_X / 2, y)
        else:
            target = (x, y + PITCH_Y / 2)
        rect(cell, MET4, min(x, target[0]) - 0.2, min(y, target[1]) - 0.2, max(x, target[0]) + 0.2, max(y, target[1]) + 0.2)
        square(cell, VIA3, *target, 0.2)

    # PLATES AND LINES
    risers = {}
    exit_y = low_y - EXIT_DROP
    for column in range(columns):
        in_column = [nets[column, row] for row in range(rows)]
        order = list(dict.fromkeys(in_column))
        x0, _ = centre(column, 0)
        offsets = [(index - (len(order) - 1) / 2) * LINE_PITCH for index in range(len(order))]
        if mirrored:
            offsets = offsets[::-1]
        if len(order) == 1:
            # one bit: the column's plates are one met3 strip
            _, y_low = centre(column, 0)
            _, y_high = centre(column, rows - 1)
            rect(cell, MET3, x0 - half, y_low - half - TAB, x0 + half, y_high + half)
            rect(cell, MET3, x0 - TAB_HALF, y_low - half - TAB, x0 + TAB_HALF, y_low - half)
        for row in range(rows):
            x, y = centre(column, row)
            size = GAIN_UNIT if PATTERN[row][column] == "G" else UNIT
            rect(cell, CAPM, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            if len(order) > 1:
                rect(cell, MET3, x - size / 2 - PLATE, y - size / 2 - PLATE, x + size / 2 + PLATE, y + size / 2 + PLATE)
                rect(cell, MET3, x - TAB_HALF, y - half - TAB, x + TAB_HALF, y - size / 2 - PLATE)
        for net, offset in zip(order, offsets):
            line_x = x0 + offset
            rows_on = [row for row in range(rows) if nets[column, row] == net]
            if len(order) == 1:
                rows_on = [0]
            tabs = [centre(column, row)[1] - TAB_VIA for row in rows_on]
            rect(cell, MET2, line_x - LINE_WIDTH / 2, exit_y - 0.3, line_x + LINE_WIDTH / 2, max(tabs) + 0.3)
            for tab_y in tabs:
                square(cell, VIA2, line_x, tab_y, 0.2)
            square(cell, VIA2, line_x, exit_y, 0.2)
            risers.setdefault(net, []).append(line_x)

    # TOP PLATE
    xs = [centre(column, 0)[0] for column in range(columns)]
    for row in range(rows):
        y = centre(0, row)[1]
        rect(cell, MET4, min(xs) - UNIT / 2, y - TOP_LINE / 2, max(xs) + UNIT / 2, y + TOP_LINE / 2)
        for column in range(columns):
            x, _ = centre(column, row)
            size = GAIN_UNIT if PATTERN[row][column] == "G" else UNIT
            cuts(cell, VIA3, 0.2, 0.2, x - size / 2 + 0.3, y - 0.2, x + size / 2 - 0.3, y + 0.2)
    # the plate leaves through the ring between the last two columns on the side of the timing slice
    exit_x = (centre(columns - 1, 0)[0] + centre(columns - 2, 0)[0]) / 2
    rect(cell, MET4, exit_x - 0.3, exit_y - 0.3, exit_x + 0.3, centre(0, rows - 1)[1] + TOP_LINE / 2)
    box = (low_x - half, low_y - half - TAB, high_x + half, high_y + half) if not mirrored else \
        (high_x - half, low_y - half - TAB, low_x + half, high_y + half)
    return risers, exit_x, exit_y, box


def draw(path):
    top = layout.create_cell("cdac")
    slices = MAIN_SLICES + [("timing", timing_slice())] + REPLICA_SLICES
    stubs, right, gates = draw_row(top, slices)

    # ARRAYS ABOVE THE TRACKS
    main_nets = unit_nets(MAIN_NETS)
    replica_nets = unit_nets(REPLICA_NETS)
    width = (len(PATTERN[0]) + 2) * PITCH_X
    span = {}
    for x, net, _, _ in stubs:
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x), max(high, x))
    main_x = (span["b5.bot"][0] + span["g.bot"][1]) / 2 - width / 2
    replica_x = max(main_x + width + 6.0, (span["r.bot"][0] + span["rg.bot"][1]) / 2 - width / 2)

    # TRACKS
    extent = {}
    for x, net, _, _ in stubs:
        extent.setdefault(net, []).append(x)
    ports = ["vin", "vcm", "vrefp", "vrefn", "track", "d0", "d1", "d2", "d3", "d4", "d5", "top", "rep", "vdda", "vss", "ret"]
    for net in ports:
        extent.setdefault(net, []).append(0.0)
    band = len(extent) * TRACK_PITCH  # enough for every net, shared or not
    array_y = TOP + FIRST_TRACK + band + 4.0
    main_risers, main_exit, exit_y, main_box = draw_array(top, main_x, array_y, main_nets, False, "top")
    replica_risers, replica_exit, _, replica_box = draw_array(top, replica_x, array_y, replica_nets, True, "rep")
    risers = {}
    for found in (main_risers, replica_risers):
        for net, xs in found.items():
            risers.setdefault(f"{net}.bot", []).extend(xs)
            extent[f"{net}.bot"].extend(xs)
    extent["top"].append(main_exit)
    extent["rep"].append(replica_exit)
    ring_strap = (main_box[0] + 0.5, replica_box[2] - 0.5)
    extent["vss"].extend(ring_strap)
    extent = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in extent.items()}
    fixed = {net: index for index, net in enumerate(["vss", "vdda", "vrefp", "vrefn", "vin", "bot_on", "bot_on_b"])}
    slots = assign_tracks(extent, fixed)
    track_y = {net: TOP + FIRST_TRACK + index * TRACK_PITCH for net, index in slots.items()}
    assert max(track_y.values()) < array_y - 4.0, "tracks run into the array"

    # STUBS AND TRACKS
    for x, net, low, high in stubs:
        y = track_y[net]
        rect(top, MET1, x - 0.13, low, x + 0.13, y + 0.16)
        square(top, VIA1, x, y, 0.15)
    for net, (low, high) in extent.items():
        y = track_y[net]
        rect(top, MET2, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)

    # RISERS FROM THE BOTTOM PLATES
    for net, xs in risers.items():
        y = track_y[net]
        for x in xs:
            rect(top, MET3, x - RISER / 2, y - 0.185, x + RISER / 2, exit_y + 0.185)
            square(top, VIA2, x, y, 0.2)

    # TOP PLATES DOWN TO THEIR SWITCHES
    for net, x in (("top", main_exit), ("rep", replica_exit)):
        y = track_y[net]
        rect(top, MET4, x - 0.3, y - 0.3, x + 0.3, exit_y + 0.3)
        square(top, VIA3, x, y, 0.2)
        square(top, MET3, x, y, 0.5)
        square(top, VIA2, x, y, 0.2)

    # RINGS TO VSS
    for x, box in ((ring_strap[0], main_box), (ring_strap[1], replica_box)):
        rect(top, MET3, x - 0.3, track_y["vss"] - 0.2, x + 0.3, box[1] + 0.3)
        cuts(top, VIA2, 0.2, 0.2, x - 0.2, track_y["vss"] - 0.12, x + 0.2, track_y["vss"] + 0.12)

    # PORTS
    for net in ports:
        label(top, MET2, net, 0.15, track_y[net])

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    bbox = top.bbox()
    print(f"cdac: {bbox.width() * 1e-3:.1f} x {bbox.height() * 1e-3:.1f} um, {gates} gates, row {right:.1f} um")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac.gds"))
