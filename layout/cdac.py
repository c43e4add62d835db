"""Draws the CDAC (bit switches, track timing, 65-unit array and its mirrored replica) into a GDS file."""

import math
import sys
from pathlib import Path

import klayout.db as db

from kit import (CAPM, PITCH, MET1, MET2, MET3, MET4, NWELL, VIA1, VIA2, VIA3, cuts, label, nm, rect, square, stripe, tap)

# DEVICE ROW
TOP = 0.0             # top edge of every diffusion
FINGER = 12.0         # widest finger; each device is split into as few fingers as this allows
TRACK_PITCH = 1.0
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
LINE_PITCH = 1.0      # met2 lines under a column, one for each net in it, closer where four share it
LINE_WIDTH = 0.3
RISER = 0.37          # met3 from the lines down to the tracks
TOP_LINE = 0.4        # met4 over each unit row
EXIT_DROP = 2.6       # met3 risers start this far below the ring's centre line
COLLECT = 1.0         # MSB collector beyond the line exits
# The MSB's plate and select tracks sit lowest, so its drain and gate stubs are the shortest; the MSB
# step sets the settling time.
FIRST_TRACKS = ["b5.bot", "b4.bot", "b3.bot", "b5.selp_b", "b5.seln", "b5.selp", "b5.d_b"]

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
# A stripe is one diffusion: its kind, lvt, finger width, gate length, well net and terms
# (contact net, gate net, contact net ...). Gates that share a contact net share a diffusion.
def chain(kind, lvt, width, length, terms, well=None):
    """Stripes for a chain of gates of one width, repeated in parallel where the width exceeds a finger."""
    count = max(1, math.ceil(width / FINGER - 1e-9))
    return [{"kind": kind, "lvt": lvt, "width": round(width / count, 2), "length": length, "terms": terms,
             "well": well}] * count


def device(kind, lvt, width, length, drain, gate, source, well=None):
    """One device as fingers of equal width on one diffusion, sources at both ends."""
    count = max(1, math.ceil(width / FINGER - 1e-9))
    terms = [source]
    for index in range(count):
        terms += [gate, drain if index % 2 == 0 else source]
    # on the 10 nm grid, so the contact column stays on the 5 nm one
    return [{"kind": kind, "lvt": lvt, "width": round(width / count, 2), "length": length, "terms": terms,
             "well": well}]


def bit_slice(tag, k, s, vin, d, boost=1.0):
    """Stripes of one cdac_bit instance; local nets carry the tag."""
    d_b, selp, seln, selp_b = (f"{tag}.{net}" for net in ("d_b", "selp", "seln", "selp_b"))
    selp_mid, seln_mid, bot = (f"{tag}.{net}" for net in ("selp_mid", "seln_mid", "bot"))
    nfets = [d_b, d, "vss", "bot_on", selp, d_b, "vss", "bot_on", seln, d, "vss"]
    pfets = [d_b, d, "vdda"]
    found = []
    if boost == 1.0:
        found += chain("n", False, 0.5 * s, 0.15, nfets + [selp, selp_b])
        found += chain("p", False, 1.0 * s, 0.15, pfets + [selp, selp_b], "vdda")
    else:
        found += chain("n", False, 0.5 * s, 0.15, nfets)
        found += device("n", False, 0.5 * s * boost, 0.15, selp_b, selp, "vss")
        found += chain("p", False, 1.0 * s, 0.15, pfets, "vdda")
        found += device("p", False, 1.0 * s * boost, 0.15, selp_b, selp, "vdda", "vdda")
    found += chain("p", False, 2.0 * s, 0.15, [selp, d_b, selp_mid, "bot_on", "vdda", "bot_on", seln_mid, d, seln], "vdda")
    found += device("n", True, 0.84 * k, 0.15, bot, "bot_on", vin)
    found += device("n", True, 1.68 * k, 0.15, bot, seln, "vrefn")
    found += device("p", True, 1.68 * k, 0.35, bot, "bot_on_b", vin, "vrefp")
    found += device("p", True, 1.68 * k, 0.35, bot, selp_b, "vrefp", "vrefp")
    return found


def gain_slice(tag, vin, ret):
    selv, selv_b, selv_mid, bot = (f"{tag}.{net}" for net in ("selv", "selv_b", "selv_mid", "bot"))
    return (chain("n", False, 0.5, 0.15, [selv, "bot_on", "vss", selv, selv_b])
            + device("n", True, 0.84, 0.15, bot, "bot_on", vin)
            + device("n", True, 1.68, 0.15, bot, selv, ret)
            + chain("p", False, 2.0, 0.15, ["vdda", "bot_on", selv_mid, "vss", selv], "vdda")
            + device("p", False, 1.0, 0.15, selv_b, selv, "vdda", "vdda")
            + device("p", True, 3.36, 0.35, bot, selv_b, ret, "vdda")
            + device("p", True, 1.68, 0.35, bot, "bot_on_b", vin, "vrefp"))


def timing_slice():
    """Track timing: the delay chain that opens the top switches and then releases the bottom plates."""
    found = device("n", False, 2.0, 0.15, "track_b", "track", "vss")
    found += chain("n", False, 1.0, 0.15, ["track_d1", "track_b", "vss", "track_d1", "track_d2"])
    found += device("n", False, 2.0, 0.15, "track_t", "track_d2", "vss")
    found += chain("n", False, 1.0, 0.15, ["delay1", "track_t", "vss", "delay1", "delay2"])
    found += device("n", False, 8.0, 0.15, "bot_on_b", "delay2", "vss")
    found += device("n", False, 6.0, 0.15, "bot_on", "bot_on_b", "vss")
    found += device("p", False, 4.0, 0.15, "track_b", "track", "vdda", "vdda")
    found += chain("p", False, 2.0, 0.15, ["track_d1", "track_b", "vdda", "track_d1", "track_d2"], "vdda")
    found += device("p", False, 4.0, 0.15, "track_t", "track_d2", "vdda", "vdda")
    found += chain("p", False, 2.0, 0.15, ["delay1", "track_t", "vdda", "delay1", "delay2"], "vdda")
    found += device("p", False, 16.0, 0.15, "bot_on_b", "delay2", "vdda", "vdda")
    found += device("p", False, 12.0, 0.15, "bot_on", "bot_on_b", "vdda", "vdda")
    return found


def plate_switch(plate):
    """The switch that resets the top plate or the replica to vcm, right under the plate's exit."""
    return (device("n", True, 2.0, 0.15, plate, "track_t", "vcm")
            + device("p", True, 6.0, 0.35, plate, "track_b", "vcm", "vdda"))


# ROWS
# The bit slices sit in a row above the main array, the MSB over its centre and the single units farther
# out. The plate switches, the timing and the replica's slices sit in a row below both arrays. Every other
# slice is mirrored, so neighbours share their vrefp or vdda well.
MAIN_SLICES = [
    ("bd", bit_slice("bd", 1, 1, "vin", "vss")),
    ("b1", bit_slice("b1", 2, 1, "vin", "d1")),
    ("b3", bit_slice("b3", 8, 4, "vin", "d3")),
    ("b5", bit_slice("b5", 32, 16, "vin", "d5", 1.5)),
    ("b4", bit_slice("b4", 16, 8, "vin", "d4")),
    ("b2", bit_slice("b2", 4, 2, "vin", "d2")),
    ("b0", bit_slice("b0", 1, 1, "vin", "d0")),
    ("g", gain_slice("g", "vin", "ret")),
]
REPLICA_SLICES = [
    ("r", bit_slice("r", 58, 8, "vrefn", "vss")),
    ("rp", bit_slice("rp", 6, 2, "vrefp", "vdda")),
    ("rg", gain_slice("rg", "vcm", "vcm")),
]


# ROW
def groups(slices):
    """Slices as groups (well net or None for the substrate, stripes), every other slice mirrored."""
    found = []
    for index, (_, stripes) in enumerate(slices):
        parts = [(None, [stripe_ for stripe_ in stripes if stripe_["kind"] == "n"])]
        for well in ("vdda", "vrefp"):
            members = [stripe_ for stripe_ in stripes if stripe_["kind"] == "p" and stripe_["well"] == well]
            if members:
                parts.append((well, members))
        found += parts if index % 2 == 0 else parts[::-1]
    merged = []
    for well, stripes in found:
        if merged and merged[-1][0] == well:
            merged[-1] = (well, merged[-1][1] + stripes)
        else:
            merged.append((well, stripes))
    return merged


def draw_row(cell, slices, origin=0.0):
    """Places the groups left to right from origin, a tap at least every TAP_REACH um.

    Returns the met1 stubs as (x, net, y_low, y_high), the row's right edge and the number of gates.
    """
    x = origin
    stubs = []
    gates = 0
    for index, (well, stripes) in enumerate(groups(slices)):
        kind = "p" if well is None else "n"
        left = x
        deepest = 0.84
        last_tap = None
        for stripe_ in stripes:
            length = len(stripe_["terms"]) * PITCH
            if last_tap is None or x + length - last_tap > TAP_REACH:
                if last_tap is not None and well is not None:
                    x -= 0.2
                stub, x = tap(cell, x, TOP, kind)
                stubs.append((stub[0], well or "vss", stub[2], stub[3]))
                last_tap = x
                x += 0.8
            found, x, placed = stripe(cell, x, TOP, stripe_["width"], stripe_["length"], stripe_["terms"],
                                      stripe_["kind"], stripe_["lvt"])
            stubs += found
            gates += len(placed)
            deepest = max(deepest, stripe_["width"])
            x += 1.0
        if well is not None:
            x -= 0.2
            stub, x = tap(cell, x, TOP, "n")
            stubs.append((stub[0], well, stub[2], stub[3]))
            rect(cell, NWELL, left - 0.65, TOP - deepest - 0.65, x + 0.65, TOP + 0.6)
            x += WELL_GAP
        else:
            stub, x = tap(cell, x - 0.2, TOP, "p")
            stubs.append((stub[0], "vss", stub[2], stub[3]))
            x += 1.6
    return stubs, x, gates


def assign_tracks(extent, nets, first):
    """Track index for each of nets from first up; nets share an index where their spans stay 1 um apart.

    Nets in FIRST_TRACKS take the lowest indices, in that order, and the others follow from west to east.
    """
    slots = {}
    ends = {}
    leading = [net for net in FIRST_TRACKS if net in nets]
    for net in leading + sorted(set(nets) - set(leading), key=lambda net: extent[net][0]):
        low, high = extent[net]
        index = first
        while any(not (high + 1.0 < a or low - 1.0 > b) for a, b in ends.get(index, [])):
            index += 1
        slots[net] = index
        ends.setdefault(index, []).append((low, high))
    return slots, max(list(slots.values()) + [first - 1]) + 1


# ARRAY
def unit_nets(pattern_nets):
    """Net of every array position (column, row), ring excluded."""
    return {(column, row): pattern_nets[PATTERN[row][column]] for row in range(len(PATTERN)) for column in range(len(PATTERN[0]))}


def draw_array(cell, origin_x, origin_y, nets, mirrored, up, collect=None):
    """One array with its ring; returns {net: [x of each riser]}, the plate's exit x, the lines' exit y and the box.

    The bottom-plate lines leave above the array when up is set and below it otherwise; the plate always
    leaves below. The lines of the net collect join on a met2 collector beyond the exits instead, and
    only its two lines nearest the array's centre get risers.
    """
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
    line_exit = high_y + EXIT_DROP if up else exit_y
    for column in range(columns):
        in_column = [nets[column, row] for row in range(rows)]
        order = list(dict.fromkeys(in_column))
        x0, _ = centre(column, 0)
        # every line's via2 must land on the tab under its units
        pitch = min(LINE_PITCH, 2.1 / max(1, len(order) - 1))
        offsets = [(index - (len(order) - 1) / 2) * pitch for index in range(len(order))]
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
                # a one-bit column's strip is reached between its two units nearest the exit
                rows_on = [rows - 1] if up else [0]
            tabs = [centre(column, row)[1] - TAB_VIA for row in rows_on]
            end = line_exit + (COLLECT if net == collect else 0.0) * (1 if up else -1)
            rect(cell, MET2, line_x - LINE_WIDTH / 2, min(tabs + [end]) - 0.3, line_x + LINE_WIDTH / 2, max(tabs + [end]) + 0.3)
            for tab_y in tabs:
                square(cell, VIA2, line_x, tab_y, 0.2)
            if net != collect:
                square(cell, VIA2, line_x, line_exit, 0.2)
            risers.setdefault(net, []).append(line_x)

    # MSB COLLECTOR
    if collect is not None:
        xs = risers[collect]
        collector_y = line_exit + (COLLECT if up else -COLLECT)
        rect(cell, MET2, min(xs) - LINE_WIDTH / 2, collector_y - 0.3, max(xs) + LINE_WIDTH / 2, collector_y + 0.3)
        middle = (min(xs) + max(xs)) / 2
        risers[collect] = sorted(sorted(xs, key=lambda x: abs(x - middle))[:2])
        for x in risers[collect]:
            square(cell, VIA2, x, collector_y, 0.2)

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
    return risers, exit_x, line_exit, box


def tracks(extent):
    """Track heights: plates first, right above the devices, so the wide switches' drain stubs stay short.

    Then vin, the select nets, the supplies and references, and the sample controls, a vss shield between
    each group. A plate track beside a select or bot_on_b track took a 0.5 V kick. vin and the select
    nets come next to the plates because their stubs load the buffer and the select drivers.
    """
    plates = [net for net in extent if net.endswith(".bot") or net in ("top", "rep")]
    slots, following = assign_tracks(extent, plates, 0)
    if "vin" in extent:
        slots["vin"] = following
        following += 1
    shields = [following]
    order = ["vss", "vdda", "vrefp", "vrefn", None, "bot_on", "bot_on_b"]
    selects = [net for net in extent if net not in slots and net not in order]
    found, index = assign_tracks(extent, selects, following + 1)
    slots.update(found)
    shields.append(index)
    index += 1
    for net in order:
        if net is None:
            shields.append(index)
        elif net in extent:
            slots[net] = index
        else:
            continue
        index += 1
    track_y = {net: TOP + FIRST_TRACK + slot * TRACK_PITCH for net, slot in slots.items()}
    shield_y = [TOP + FIRST_TRACK + slot * TRACK_PITCH for slot in shields]
    return track_y, shield_y


def draw_band(cell, slices, origin, reach):
    """One device row with its stubs and tracks; reach holds x points that a net's track must also reach.

    Returns the track heights, the highest track's height, each net's track span and the number of gates.
    """
    stubs, _, gates = draw_row(cell, slices, origin)
    extent = {}
    for x, net, _, _ in stubs:
        extent.setdefault(net, []).append(x)
    for net, xs in reach.items():
        extent.setdefault(net, []).extend(xs)
    extent = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in extent.items()}
    track_y, shield_y = tracks(extent)
    for x, net, low, high in stubs:
        ys = [track_y[net]] if net != "vss" else [track_y["vss"]] + shield_y
        rect(cell, MET1, x - 0.13, low, x + 0.13, max(ys) + 0.16)
        for y in ys:
            square(cell, VIA1, x, y, 0.15)
    for net, (low, high) in extent.items():
        for y in [track_y[net]] if net != "vss" else [track_y["vss"]] + shield_y:
            rect(cell, MET2, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
    return track_y, max(list(track_y.values()) + shield_y), extent, gates


def span(slices, origin=0.0):
    """x span of each net's stubs in a row drawn from origin, found in a scratch cell."""
    scratch = layout.create_cell("scratch")
    stubs, _, _ = draw_row(scratch, slices, origin)
    layout.delete_cell(scratch.cell_index())
    found = {}
    for x, net, _, _ in stubs:
        low, high = found.get(net, (x, x))
        found[net] = (min(low, x), max(high, x))
    return found


def draw(path):
    top = layout.create_cell("cdac")
    lower_slices = [("top", plate_switch("top")), ("timing", timing_slice()), ("rep", plate_switch("rep"))] + REPLICA_SLICES
    main_nets = unit_nets(MAIN_NETS)
    replica_nets = unit_nets(REPLICA_NETS)
    width = (len(PATTERN[0]) + 2) * PITCH_X

    # ARRAYS OVER THE PLATE SWITCHES
    # each plate leaves its array right over its switch, between the two columns nearest the timing slice
    lower_span = span(lower_slices)
    main_x = sum(lower_span["top"]) / 2 - len(PATTERN[0]) * PITCH_X
    replica_x = sum(lower_span["rep"]) / 2 - 2.0 * PITCH_X
    assert replica_x > main_x + width + 2.0, "the arrays overlap"
    # the arrays' columns fix where the risers land; a scratch copy finds them before the tracks are known
    scratch = layout.create_cell("scratch")
    main_risers, main_exit, _, main_box = draw_array(scratch, main_x, 0.0, main_nets, False, True, "b5")
    replica_risers, replica_exit, _, replica_box = draw_array(scratch, replica_x, 0.0, replica_nets, True, False)
    layout.delete_cell(scratch.cell_index())

    # shared nets cross between the rows on met3 in the gap between the arrays
    shared = ["vss", "vdda", "vrefp", "vrefn", "bot_on", "bot_on_b"]
    strap_x = {net: main_box[2] + 2.0 + index * 1.6 for index, net in enumerate(shared)}
    assert max(strap_x.values()) < replica_box[0] - 2.0, "no room for the straps between the arrays"

    # UPPER ROW, MSB CENTRED OVER THE MAIN ARRAY
    upper_span = span(MAIN_SLICES)
    upper_origin = (main_box[0] + main_box[2]) / 2 - sum(upper_span["b5.bot"]) / 2

    # LOWER ROW
    ring_strap = (main_box[0] + 0.5, replica_box[2] - 0.5)
    reach = {f"{net}.bot": xs for net, xs in replica_risers.items()}
    reach["top"] = [main_exit]
    reach["rep"] = [replica_exit]
    reach["vss"] = list(ring_strap)
    for net in shared:
        reach.setdefault(net, []).append(strap_x[net])
    lower_y, lower_top, lower_extent, lower_gates = draw_band(top, lower_slices, 0.0, reach)
    array_y = lower_top + 2.0
    _, _, up_exit, main_box = draw_array(top, main_x, array_y, main_nets, False, True, "b5")
    _, _, exit_y, replica_box = draw_array(top, replica_x, array_y, replica_nets, True, False)
    for net, xs in replica_risers.items():
        y = lower_y[f"{net}.bot"]
        for x in xs:
            rect(top, MET3, x - RISER / 2, y - 0.185, x + RISER / 2, exit_y + 0.185)
            square(top, VIA2, x, y, 0.2)

    # TOP PLATES DOWN TO THEIR SWITCHES
    for net, x in (("top", main_exit), ("rep", replica_exit)):
        y = lower_y[net]
        rect(top, MET4, x - 0.3, y - 0.3, x + 0.3, exit_y + 0.3)
        square(top, VIA3, x, y, 0.2)
        square(top, MET3, x, y, 0.5)
        square(top, VIA2, x, y, 0.2)

    # RINGS TO VSS
    for x, box in ((ring_strap[0], main_box), (ring_strap[1], replica_box)):
        rect(top, MET3, x - 0.3, lower_y["vss"] - 0.2, x + 0.3, box[1] + 0.3)
        cuts(top, VIA2, 0.2, 0.2, x - 0.2, lower_y["vss"] - 0.12, x + 0.2, lower_y["vss"] + 0.12)

    # UPPER ROW, DRAWN FACING UP AND FLIPPED OVER THE ARRAYS
    upper = layout.create_cell("upper")
    reach = {f"{net}.bot": xs for net, xs in main_risers.items()}
    for net in shared:
        reach.setdefault(net, []).append(strap_x[net])
    upper_y, upper_top, upper_extent, upper_gates = draw_band(upper, MAIN_SLICES, upper_origin, reach)
    local_exit = upper_top + (exit_y - lower_top) + COLLECT
    for net, xs in main_risers.items():
        y = upper_y[f"{net}.bot"]
        end = local_exit - (COLLECT if net == "b5" else 0.0)
        for x in xs:
            rect(upper, MET3, x - RISER / 2, y - 0.185, x + RISER / 2, end + 0.185)
            square(upper, VIA2, x, y, 0.2)
    flip = up_exit + local_exit
    top.insert(db.CellInstArray(upper.cell_index(), db.Trans(db.Trans.M0, 0, nm(flip))))
    top.flatten(-1, True)
    upper_y = {net: flip - y for net, y in upper_y.items()}

    # STRAPS BETWEEN THE ROWS
    for net, x in strap_x.items():
        low, high = sorted((lower_y[net], upper_y[net]))
        rect(top, MET3, x - RISER / 2, low - 0.185, x + RISER / 2, high + 0.185)
        square(top, VIA2, x, low, 0.2)
        square(top, VIA2, x, high, 0.2)

    # PORTS
    ports = ["vin", "vcm", "vrefp", "vrefn", "track", "d0", "d1", "d2", "d3", "d4", "d5", "vdda", "vss", "ret"]
    for net in ports:
        if net in lower_y:
            label(top, MET2, net, lower_extent[net][0] + 0.15, lower_y[net])
        else:
            label(top, MET2, net, upper_extent[net][0] + 0.15, upper_y[net])
    label(top, MET4, "top", main_exit, exit_y - 1.0, 0.6)
    label(top, MET4, "rep", replica_exit, exit_y - 1.0, 0.6)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    bbox = top.bbox()
    print(f"cdac: {bbox.width() * 1e-3:.1f} x {bbox.height() * 1e-3:.1f} um, {lower_gates + upper_gates} gates")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac.gds"))
