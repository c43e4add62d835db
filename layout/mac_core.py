"""Draws mac_core (16 rows, 6 x 6 MIM array with its dummy ring, reset switches) into a GDS file."""

import sys
from pathlib import Path

import klayout.db as db

from kit import (CAPM, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NWELL, VIA1, VIA2, VIA3,
                 cuts, label, nm, rect, square, stripe, tap)

# DEVICE GEOMETRY
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
LINE_WIDTH = 0.4      # met3 lines shared by the stacked rows
CHARGE_WIDTH = 0.84   # wcharge of the schematic
TRANSFER_WIDTH = 0.84

# ARRAY GEOMETRY
UNIT = 6.9            # cap_mim_m3_1 w = l = 6.9 um, 100 fF
UNIT_GAP_X = 1.5      # wider than the 0.84 um rule, for less edge coupling between units
PAD = 2.4             # met4 pad over each via3 array
LEAD = 0.4
LEAD_GAP = 0.6        # between a row node lead and the shield beside it
SHIELD = 0.4
EDGE_GAP = 0.8        # channel line to capm edge
FAN_PITCH = 3.0

# MATCHING
# Magic's met4 coefficients (aF/um2 and aF/um) over the met3 plate and over field.
PLATE_AREA, PLATE_EDGE = 84.03, 70.52
FIELD_AREA, FIELD_EDGE = 8.42, 36.68
TRIM_HEIGHT = 6.0     # matching plate on each row node, in the fan, over the vss plate
TRIM_BASE = 1.35      # length of the plate on the row with the heaviest lead
# Lengths added to each row's plate (um, by row) after extraction, for what the estimate misses:
# coupling to the shields and to the neighbouring leads.
TRIM_EXTRA = [8.96, 13.1, 6.9, 4.32, 0.0, 1.92, 12.21, 16.74, 10.41, 11.02, 6.88, 5.3, 14.38, 16.68, 13.27, 9.2]
SUM_PLATE = (40.0, 73.9)   # met4 on the summing node over the vss plate, trimmed for equal gain

# COMMON CENTROID PATTERN, C = row capacitor, S = summing unit
PATTERN = [
    "SCCSSS",
    "SSSCCS",
    "CCSSCC",
    "CCSSCC",
    "SCCSSS",
    "SSSCCS",
]

layout = db.Layout()
layout.dbu = 0.001


def fence(cell, x, top, ground):
    """A vss line in li and met1 over a gate, from the guard track at ground up to the gate contact."""
    rect(cell, LI, x - 0.085, ground, x + 0.085, top - 0.01)
    square(cell, LI, x, ground, 0.33)
    square(cell, MCON, x, ground, 0.17)
    rect(cell, MET1, x - 0.13, ground - 0.16, x + 0.13, top + 0.04)
    square(cell, VIA1, x, ground, 0.15)


def build_strip(cell, items, top, tracks, height, edges, ground=None):
    """Places taps and stripes left to right and wires every stub to its net's met2 track.

    items: ("tap", kind), ("gap", um), ("line", net) or ("stripe", width, length, kind, lvt, terms), and
    ("fenced", ...) for a stripe with a vss fence over each gate, tied to the met2 guard at y = ground;
    tracks: {net: y}; edges: {net: "west" or "east"} for nets that leave the cell on met2.
    Returns the x of each line, the right edge and the span of each met2 track.
    """
    x = 0.0
    stubs = []
    line_x = {}
    wells = []
    below = {net for net, y in tracks.items() if y < top}
    for item in items:
        if item[0] == "gap":
            x += item[1]
        elif item[0] == "line":
            line_x.setdefault(item[1], []).append(x + LINE_WIDTH / 2)
            x += LINE_WIDTH
        elif item[0] == "tap":
            stub, x = tap(cell, x, top, item[1])
            stubs.append(stub)
            if item[1] == "n":
                wells[-1][1] = x
        elif item[0] == "well":
            wells.append([x, x, 0.0])
        else:
            width, length, kind, lvt, terms = item[1:]
            found, right, gates = stripe(cell, x, top, width, length, terms, kind, lvt, below)
            if item[0] == "fenced":
                for gate in gates:
                    fence(cell, gate, top, ground)
            stubs += found
            if kind == "p":
                wells[-1][1] = right
                wells[-1][2] = max(wells[-1][2], width)
            x = right

    # n-wells enclose the lvtn of their pfets
    for left, right, width in wells:
        rect(cell, NWELL, left - 0.65, top - width - 0.65, right + 0.65, top + 0.6)

    # MET3 LINES
    for net, xs in line_x.items():
        for line in xs:
            rect(cell, MET3, line - LINE_WIDTH / 2, 0, line + LINE_WIDTH / 2, height)

    # MET1 STUBS AND MET2 TRACKS
    extent = {}
    for stub_x, net, low, high in stubs:
        y = tracks[net]
        if y > low:
            rect(cell, MET1, stub_x - 0.13, low, stub_x + 0.13, y + 0.16)
        else:
            rect(cell, MET1, stub_x - 0.13, y - 0.16, stub_x + 0.13, high)
        square(cell, VIA1, stub_x, y, 0.15)
        extent.setdefault(net, []).append(stub_x)
    for net, xs in line_x.items():
        if net in tracks:
            for line in xs:
                square(cell, VIA2, line, tracks[net], 0.2)
                extent.setdefault(net, []).append(line)
    for net, side in edges.items():
        extent.setdefault(net, []).append(0.0 if side == "west" else x)
    spans = {}
    for net, xs in extent.items():
        y = tracks[net]
        spans[net] = (min(xs) - 0.2 if min(xs) > 0 else 0.0, max(xs) + 0.2)
        rect(cell, MET2, spans[net][0], y - TRACK_WIDTH / 2, spans[net][1], y + TRACK_WIDTH / 2)
    return line_x, x, spans


# ROW CELL
ROW_TOP = 2.4
ROW_TRACKS = ["vss", "x", "in", "vdda", "charge", "charge_b", "transfer", "transfer_b", "w", "phi1", "phi2"]
ROW_SUM_TRACK = 0.5   # below the devices, so no row node stub crosses it
SUM_GUARD = 0.45      # vss met2 on either side of the sum track, against this row's x and the transfer_b below
ROW_HEIGHT = 9.0
SHIELDED_SUM = [("line", "vss"), ("gap", 0.4), ("line", "sum"), ("gap", 0.4), ("line", "vss")]
SUPPLY_LINES = [("gap", 0.4), ("line", "vss"), ("gap", 0.4), ("line", "vdda")]
ROW_ITEMS = SUPPLY_LINES + [
    ("gap", 0.4), ("line", "phi1"), ("gap", 0.4), ("line", "phi2"), ("gap", 1.0),

    # gating: two NANDs and two inverters
    ("tap", "p"), ("gap", 0.8),
    ("stripe", 0.84, 0.15, "n", False, ["charge_b", "phi1", None, "w", "vss", "w", None, "phi2", "transfer_b"]),
    ("gap", 1.0),
    ("stripe", 0.42, 0.15, "n", False, ["charge", "charge_b", "vss", "transfer_b", "transfer"]),
    ("gap", 1.6), ("well",),
    ("stripe", 0.84, 0.15, "p", False, ["charge", "charge_b", "vdda", "phi1", "charge_b", "w", "vdda", "w",
                                         "transfer_b", "phi2", "vdda", "transfer_b", "transfer"]),
    ("gap", 0.8), ("tap", "n"), ("gap", 1.2),
] + SHIELDED_SUM + [
    ("gap", 1.0),

    # charge switch, transfer switch and its half-size dummy
    ("tap", "p"), ("gap", 0.8),
    ("stripe", CHARGE_WIDTH, 0.15, "n", True, ["in", "charge", "x"]), ("gap", 1.0),
    ("fenced", TRANSFER_WIDTH, 0.15, "n", True, ["x", "transfer", "sum"]), ("gap", 1.0),
    ("stripe", TRANSFER_WIDTH / 2, 0.15, "n", True, ["sum", "transfer_b", "sum"]),
    ("gap", 1.6), ("well",),
    ("stripe", CHARGE_WIDTH, 0.35, "p", True, ["in", "charge_b", "x"]), ("gap", 1.0),
    ("fenced", TRANSFER_WIDTH, 0.35, "p", True, ["x", "transfer_b", "sum"]), ("gap", 1.0),
    ("stripe", TRANSFER_WIDTH / 2, 0.35, "p", True, ["sum", "transfer", "sum"]),
    ("gap", 0.8), ("tap", "n"), ("gap", 2.0),
]


def track_map(names, top):
    return {name: top + 1.0 + index * TRACK_PITCH for index, name in enumerate(names)}


def draw_row():
    cell = layout.create_cell("mac_core_row")
    tracks = track_map(ROW_TRACKS, ROW_TOP) | {"sum": ROW_SUM_TRACK}
    lines, right, spans = build_strip(cell, ROW_ITEMS, ROW_TOP, tracks, ROW_HEIGHT, {"in": "west", "w": "west", "x": "east"},
                                      ROW_SUM_TRACK + SUM_GUARD)

    # sum track guards, tied to the vss line east of the sum line
    guard_x = lines["vss"][-1]
    for y in (ROW_SUM_TRACK - SUM_GUARD, ROW_SUM_TRACK + SUM_GUARD):
        rect(cell, MET2, guard_x - 0.2, y - TRACK_WIDTH / 2, spans["sum"][1] + 0.3, y + TRACK_WIDTH / 2)
        square(cell, VIA2, guard_x, y, 0.2)

    # row node up to met4 at the east edge
    pin = (right - 0.45, tracks["x"])
    square(cell, VIA2, *pin, 0.2)
    square(cell, MET3, *pin, 0.8)
    square(cell, VIA3, *pin, 0.2)
    square(cell, MET4, *pin, 0.8)
    return cell, lines, right, pin, tracks


# RESET SWITCHES
RESET_TOP = 5.9
RESET_TRACKS = ["sum", "vss", "vcm", "vdda", "rstc", "rstcb", "rstf", "rstfb"]
RESET_HEIGHT = 11.0


def draw_reset(shield_left):
    cell = layout.create_cell("mac_core_reset")
    items = SUPPLY_LINES + [("gap", shield_left - 1.6)] + SHIELDED_SUM + [
        ("gap", 1.0), ("tap", "p"), ("gap", 0.8),
        ("stripe", 5.0, 0.15, "n", True, ["vcm", "rstc", "sum", "rstc", "vcm"]), ("gap", 1.0),
        ("stripe", 5.0, 0.15, "n", True, ["sum", "rstcb", "sum"]), ("gap", 1.0),
        ("stripe", 3.0, 0.15, "n", True, ["vcm", "rstf", "sum", "rstf", "vcm"]), ("gap", 1.0),
        ("stripe", 3.0, 0.15, "n", True, ["sum", "rstfb", "sum"]),
        ("gap", 1.6), ("well",),
        ("stripe", 5.0, 0.35, "p", True, ["vcm", "rstcb", "sum", "rstcb", "vcm"]), ("gap", 1.0),
        ("stripe", 5.0, 0.35, "p", True, ["sum", "rstc", "sum"]), ("gap", 1.0),
        ("stripe", 3.0, 0.35, "p", True, ["vcm", "rstfb", "sum", "rstfb", "vcm"]), ("gap", 1.0),
        ("stripe", 3.0, 0.35, "p", True, ["sum", "rstf", "sum"]),
        ("gap", 0.8), ("tap", "n"), ("gap", 1.0),
    ]
    tracks = track_map(RESET_TRACKS, RESET_TOP)
    edges = {net: "east" for net in ("vcm", "rstc", "rstcb", "rstf", "rstfb")}
    lines, right, _ = build_strip(cell, items, RESET_TOP, tracks, RESET_HEIGHT, edges)
    return cell, lines, right, tracks


# MIM UNIT
def draw_unit(cell, x, y):
    """One capacitor unit with its lower left corner at (x, y); returns the centre of its pad."""
    rect(cell, CAPM, x, y, x + UNIT, y + UNIT)
    centre = (x + UNIT / 2, y + UNIT / 2)
    cuts(cell, VIA3, 0.2, 0.2, centre[0] - 0.7, centre[1] - 0.7, centre[0] + 0.7, centre[1] + 0.7)
    square(cell, MET4, *centre, PAD)
    return centre


def ground_via(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET4, x, y, 0.6)


# ARRAY PLAN
CU_CHANNEL = {1: 1, 2: 3, 3: 3, 4: 5, 5: 5, 6: 7}    # channel k lies below array row k
SUM_CHANNEL = {1: 2, 2: 2, 3: 4, 4: 4, 5: 6, 6: 6}
OUTER = EDGE_GAP + SHIELD   # every unit row plate reaches under the outer shields of its channels


def plan_channels():
    """Lines of each channel from the bottom up, as (kind, width, column, array row)."""
    channels = {k: [] for k in range(1, 8)}
    for row in range(1, 7):
        for column in range(1, 7):
            kind = PATTERN[row - 1][column - 1]
            channel = CU_CHANNEL[row] if kind == "C" else SUM_CHANNEL[row]
            channels[channel].append((kind, column, row))
    plans = {}
    for k, units in channels.items():
        if all(kind == "S" for kind, _, _ in units):
            plans[k] = [("shield", SHIELD, None, None), ("sum", 0.6, None, None), ("shield", SHIELD, None, None)]
            plans[k] += [("jog", 0.0, column, row) for _, column, row in units]
            continue

        # down leads: the westmost jog takes the lowest track; up leads: the eastmost
        down = sorted((column, row) for _, column, row in units if row == k - 1)
        up = sorted(((column, row) for _, column, row in units if row == k), reverse=True)
        lines = [("shield", SHIELD, None, None)]
        for column, row in down + up:
            lines += [("lead", LEAD, column, row), ("shield", SHIELD, None, None)]
        plans[k] = lines
    return plans


def channel_height(lines):
    drawn = [line for line in lines if line[0] != "jog"]
    return 2 * EDGE_GAP + sum(width for _, width, _, _ in drawn) + LEAD_GAP * (len(drawn) - 1)


def assign_fan(leads):
    """Fan column order for the leads so that no two cross; leads are dicts with pin and track heights."""
    down = [lead for lead in leads if lead["pin"] < lead["track"]]
    up = [lead for lead in leads if lead["pin"] >= lead["track"]]
    order = sorted(down, key=lambda lead: -lead["track"]) + sorted(up, key=lambda lead: lead["track"])
    for index, lead in enumerate(order):
        lead["column"] = index


def lead_boxes(lead, pad_x, fan_x, unit_edge):
    """Met4 boxes of one row node's lead outside its capacitor, from the row cell to the unit's edge."""
    half = LEAD / 2
    x = fan_x + lead["column"] * FAN_PITCH
    return [
        (pad_x, lead["pin"] - half, x + half, lead["pin"] + half),
        (x - half, min(lead["pin"], lead["track"]) - half, x + half, max(lead["pin"], lead["track"]) + half),
        (x - half, lead["track"] - half, lead["jog"] + half, lead["track"] + half),
        (lead["jog"] - half, min(lead["track"], unit_edge), lead["jog"] + half, max(lead["track"], unit_edge)),
    ]


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*(nm(value) for value in box)))
    return found.merged()


def wire_farads(metal, plate):
    """Magic's estimate of a met4 shape's capacitance to the vss plate and the substrate, in fF."""
    over = metal & plate
    edges = metal.edges()
    inside = edges.inside_part(plate).length() * 1e-3
    outside = edges.length() * 1e-3 - inside
    return (PLATE_AREA * over.area() * 1e-6 + FIELD_AREA * (metal - plate).area() * 1e-6
            + PLATE_EDGE * inside + FIELD_EDGE * outside) * 1e-3


def draw(path):
    top = layout.create_cell("mac_core")
    row, row_lines, row_right, pin, row_tracks = draw_row()
    reset, reset_lines, reset_right, reset_tracks = draw_reset(row_lines["vss"][1] - LINE_WIDTH / 2)
    sum_x = row_lines["sum"][0]
    stack_top = 16 * ROW_HEIGHT

    # ROWS AND RESET
    for index in range(16):
        top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, nm(index * ROW_HEIGHT))))
    top.insert(db.CellInstArray(reset.cell_index(), db.Trans(0, nm(stack_top))))

    # ARRAY ROWS
    plans = plan_channels()
    heights = {k: channel_height(lines) for k, lines in plans.items()}
    array_height = 8 * UNIT + sum(heights.values())
    unit_y = [stack_top / 2 - array_height / 2]
    for k in range(1, 8):
        unit_y.append(unit_y[-1] + UNIT + heights[k])

    # LEADS
    leads = []
    for k, lines in plans.items():
        y = unit_y[k - 1] + UNIT + EDGE_GAP
        for kind, width, column, row_index in lines:
            if kind == "jog":
                continue
            if kind == "lead":
                leads.append({"channel": k, "unit": (column, row_index), "track": y + width / 2})
            if kind == "sum":
                plans[k].append(("sum_y", y + width / 2, None, None))
            y += width + LEAD_GAP
    leads.sort(key=lambda lead: lead["track"])
    for index, lead in enumerate(leads):
        lead["row"] = index
        lead["pin"] = index * ROW_HEIGHT + pin[1]
    assign_fan(leads)

    pitch_x = UNIT + UNIT_GAP_X
    trim_x = row_right + 1.2
    trim_room = 34.0
    fan_x = trim_x + trim_room + 1.0
    channel_x = fan_x + 16 * FAN_PITCH
    array_x = channel_x + 2.5
    unit_x = [array_x + column * pitch_x for column in range(8)]
    array_right = unit_x[7] + UNIT

    # VSS PLATE
    # Bottom plates one strip per unit row, so the channels between them carry the leads over field.
    # The strips join on the east side, and a strap along the bottom ties them to the rows' vss lines.
    plate = db.Region()
    for row_index in range(8):
        low = unit_y[row_index] - OUTER
        high = unit_y[row_index] + UNIT + OUTER
        plate.insert(db.Box(nm(array_x - 0.9), nm(low), nm(array_right + 0.9), nm(high)))
    plate.insert(db.Box(nm(array_right + 0.3), nm(-1.6), nm(array_right + 0.9), nm(unit_y[7] + UNIT + OUTER)))
    plate.insert(db.Box(nm(trim_x - 0.6), nm(-1.6), nm(fan_x - 0.4), nm(stack_top - 0.5)))
    plate.insert(db.Box(nm(0.4), nm(-1.6), nm(array_right + 0.9), nm(-0.8)))
    for line in row_lines["vss"]:
        plate.insert(db.Box(nm(line - LINE_WIDTH / 2), nm(-1.6), nm(line + LINE_WIDTH / 2), nm(0)))

    # MATCHING PLATES
    for lead in leads:
        column, row_index = lead["unit"]
        lead["jog"] = unit_x[column] + UNIT / 2
        centre = unit_y[row_index] + UNIT / 2
        metal = region(lead_boxes(lead, pin[0], fan_x, centre))
        lead["farads"] = wire_farads(metal, plate)
    heaviest = max(lead["farads"] for lead in leads)
    per_um = (PLATE_AREA * TRIM_HEIGHT + 2 * PLATE_EDGE) * 1e-3
    for lead in leads:
        lead["trim"] = TRIM_BASE + (heaviest - lead["farads"]) / per_um + TRIM_EXTRA[lead["row"]]
    assert max(lead["trim"] for lead in leads) < trim_room, "the matching plates outgrow their room"

    # MIM UNITS AND DUMMY RING
    pads = {}
    for row_index in range(8):
        for column in range(8):
            pads[column, row_index] = draw_unit(top, unit_x[column], unit_y[row_index])
            if 0 < row_index < 7 and 0 < column < 7:
                continue
            x, y = pads[column, row_index]
            if row_index == 0:
                target = (x, unit_y[0] - 0.44)
            elif row_index == 7:
                target = (x, unit_y[7] + UNIT + 0.44)
            elif column == 0:
                target = (unit_x[0] - 0.44, y)
            else:
                target = (array_right + 0.44, y)
            rect(top, MET4, min(x, target[0]) - 0.2, min(y, target[1]) - 0.2, max(x, target[0]) + 0.2, max(y, target[1]) + 0.2)
            ground_via(top, *target)

    # ROW NODE LEADS AND MATCHING PLATES
    jogs = db.Region()
    for lead in leads:
        column, row_index = lead["unit"]
        centre = pads[column, row_index][1]
        for box in lead_boxes(lead, pin[0], fan_x, centre):
            rect(top, MET4, *box)
        rect(top, MET4, lead["jog"] - LEAD / 2, min(lead["track"], centre), lead["jog"] + LEAD / 2, max(lead["track"], centre))
        jogs.insert(db.Box(nm(lead["jog"] - LEAD / 2), nm(min(lead["track"], centre)), nm(lead["jog"] + LEAD / 2), nm(max(lead["track"], centre))))
        rect(top, MET4, trim_x, lead["pin"] - TRIM_HEIGHT / 2, trim_x + lead["trim"], lead["pin"] + TRIM_HEIGHT / 2)

    # SUMMING BUS
    trunk_x = array_right + 1.7
    bus_y = stack_top + RESET_HEIGHT + 1.2
    sum_lines = []
    for k, lines in plans.items():
        sum_y = [value for kind, value, _, _ in lines if kind == "sum_y"]
        if not sum_y:
            continue
        sum_lines.append(sum_y[0])
        rect(top, MET4, unit_x[1], sum_y[0] - 0.3, trunk_x + 0.4, sum_y[0] + 0.3)
        for kind, _, column, row_index in lines:
            if kind == "jog":
                x, centre = pads[column, row_index]
                rect(top, MET4, x - LEAD / 2, min(sum_y[0], centre), x + LEAD / 2, max(sum_y[0], centre))
                jogs.insert(db.Box(nm(x - LEAD / 2), nm(min(sum_y[0], centre)), nm(x + LEAD / 2), nm(max(sum_y[0], centre))))
    rect(top, MET4, trunk_x - 0.4, min(sum_lines) - 0.3, trunk_x + 0.4, bus_y + 0.7)
    rect(top, MET4, sum_x - 0.4, bus_y - 0.7, trunk_x + 0.4, bus_y + 0.7)
    rect(top, MET3, sum_x - 0.2, stack_top + RESET_HEIGHT, sum_x + 0.2, bus_y)
    rect(top, MET3, sum_x - 0.4, bus_y - 0.7, sum_x + 0.4, bus_y + 0.7)
    cuts(top, VIA3, 0.2, 0.2, sum_x - 0.3, bus_y - 0.6, sum_x + 0.3, bus_y + 0.6)
    label(top, MET4, "sum", sum_x + 2.0, bus_y)

    # CHANNEL SHIELDS
    # A vss line between neighbouring leads, so a floating row does not load its neighbours, and one
    # between the outer lines and the unit edges, so no lead runs beside a Csum unit and the summing
    # line beside no Cu. Each piece left between jogs takes its own via3, to a met3 strip or the unit
    # row plate under it. The shields reach west along the leads to the nearer of their fan columns.
    fan_column = {lead["unit"]: fan_x + lead["column"] * FAN_PITCH for lead in leads}
    shields = db.Region()
    for k, lines in plans.items():
        drawn = [line for line in lines if line[0] not in ("jog", "sum_y")]
        y = unit_y[k - 1] + UNIT + EDGE_GAP
        for index, (kind, width, _, _) in enumerate(drawn):
            if kind == "shield":
                beside = [drawn[j][2:] for j in (index - 1, index + 1) if 0 <= j < len(drawn) and drawn[j][0] == "lead"]
                if beside:
                    west = max(fan_column[unit] for unit in beside) + LEAD / 2 + LEAD_GAP
                else:
                    west = unit_x[1] - LEAD_GAP
                shields.insert(db.Box(nm(west), nm(y), nm(array_right + 0.3), nm(y + width)))
                plate.insert(db.Box(nm(west), nm(y), nm(array_right + 0.9), nm(y + width)))
            y += width + LEAD_GAP
    shields -= jogs.sized(nm(LEAD_GAP))
    for piece in shields.each_merged():
        box = piece.bbox()
        length = (box.right - box.left) * 1e-3
        if length < 1.0:
            continue
        top.shapes(layout.layer(*MET4)).insert(piece)
        count = max(1, int(length / 4.0))
        for step in range(count):
            square(top, VIA3, box.left * 1e-3 + length * (step + 0.5) / count, box.center().y * 1e-3, 0.2)

    # summing node plate, over the vss plate east of the trunk
    plate_x = trunk_x + 1.5
    rect(top, MET4, trunk_x, bus_y - 0.7 - SUM_PLATE[1], plate_x + SUM_PLATE[0], bus_y - 0.7)
    plate.insert(db.Box(nm(plate_x - 0.6), nm(-1.6), nm(plate_x + SUM_PLATE[0] + 0.6), nm(bus_y - 0.2)))
    plate.insert(db.Box(nm(array_right + 0.3), nm(-1.6), nm(plate_x), nm(-0.8)))
    top.shapes(layout.layer(*MET3)).insert(plate.merged())

    # PORTS
    for lead in leads:
        y0 = lead["row"] * ROW_HEIGHT
        label(top, MET2, f"in{lead['row']}", 0.15, y0 + row_tracks["in"])
        label(top, MET2, f"w{lead['row']}", 0.15, y0 + row_tracks["w"])
    for net in ("phi1", "phi2", "vdda"):
        label(top, MET3, net, row_lines[net][0], 0.5)
    label(top, MET3, "vss", 2.0, -1.2)
    for net in ("vcm", "rstc", "rstcb", "rstf", "rstfb"):
        label(top, MET2, net, reset_right - 0.15, stack_top + reset_tracks[net])

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    bbox = top.bbox()
    print(f"mac_core: {bbox.width() * 1e-3:.1f} x {bbox.height() * 1e-3:.1f} um, "
          f"row node leads {min(lead['farads'] for lead in leads):.1f} to {heaviest:.1f} fF before matching")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mac_core.gds"))
