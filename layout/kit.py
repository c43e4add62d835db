"""The kit's layers and the few shapes every drawing script places (rectangles, cut arrays, pins, MOSFET stripes).

Each block's script does its own placement, matching and wiring; this file holds no placement.
"""

import klayout.db as db

# LAYERS (sky130 GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

PITCH = 0.5           # contact to gate along a diffusion at L up to 0.5 um
GATE_HEAD = 0.33      # poly contact centre above the diffusion, 0.235 um clear of pdiff


def nm(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = nm(x) * 1e-3, nm(y) * 1e-3
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(cell, layer, size, space, x1, y1, x2, y2):
    """Fills a box with as many cuts as fit, centred."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, layer, x0 + column * pitch, y0 + row * pitch, size)


def label(cell, layer, text, x, y, size=0.3):
    """A port: metal, pin and text, in the top cell."""
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    rect(cell, PIN[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def stripe(cell, x0, top, width, length, terms, kind, lvt, below=()):
    """One diffusion with gates along x: terms alternate contact net, gate net, contact net ...

    A contact net of None leaves the diffusion uncontacted (a series node). Nets in below leave from the
    lowest contact and the others from the highest, so stubs on either side of a gate never run side by side.
    Returns the met1 stubs as (x, net, y_bottom, y_top), the diffusion's right edge and the gate centres.
    """
    stubs = []
    pitch = max(PITCH, length / 2 + 0.25)
    positions = [x0 + 0.145 + index * pitch for index in range(len(terms))]
    bottom = top - width
    right = positions[-1] + 0.145
    rect(cell, DIFF, x0, bottom, right, top)
    rect(cell, NSDM if kind == "n" else PSDM, x0 - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if lvt:
        rect(cell, LVTN, x0 - 0.25, bottom - 0.25, right + 0.25, top + 0.25)

    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    first = top - width / 2 - span / 2
    gates = []
    for index, (x, net) in enumerate(zip(positions, terms)):
        if index % 2:
            gates.append(x)
            head = max(0.33, length)
            rect(cell, POLY, x - length / 2, bottom - 0.13, x + length / 2, top + GATE_HEAD)
            rect(cell, POLY, x - head / 2, top + GATE_HEAD - 0.165, x + head / 2, top + GATE_HEAD + 0.165)
            square(cell, LICON, x, top + GATE_HEAD, 0.17)
            rect(cell, LI, x - 0.165, top + GATE_HEAD - 0.165, x + 0.165, top + GATE_HEAD + 0.165)
            square(cell, MCON, x, top + GATE_HEAD, 0.17)
            stubs.append((x, net, top + GATE_HEAD - 0.145, top + GATE_HEAD + 0.145))
        elif net is not None:
            for step in range(count):
                square(cell, LICON, x, first + step * 0.34, 0.17)
            rect(cell, LI, x - 0.165, first - 0.165, x + 0.165, first + span + 0.165)
            reach = (count - 1) // 2 * 2 * 0.34
            if net in below:
                for step in range(0, count, 2):
                    square(cell, MCON, x, first + step * 0.34, 0.17)
                stubs.append((x, net, first - 0.145, first + reach + 0.145))
            else:
                for step in range(0, count, 2):
                    square(cell, MCON, x, first + span - step * 0.34, 0.17)
                stubs.append((x, net, first + span - reach - 0.145, first + span + 0.145))
    rect(cell, NPC, gates[0] - 0.185, top + GATE_HEAD - 0.185, gates[-1] + 0.185, top + GATE_HEAD + 0.185)
    return stubs, right, gates


def tap(cell, x0, top, kind):
    """Substrate (kind "p") or n-well (kind "n") tap; returns its stub and right edge."""
    rect(cell, TAP, x0, top - 0.84, x0 + 0.41, top)
    rect(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, top - 0.965, x0 + 0.535, top + 0.125)
    x = x0 + 0.205
    for y in (top - 0.59, top - 0.25):
        square(cell, LICON, x, y, 0.17)
    rect(cell, LI, x - 0.165, top - 0.755, x + 0.165, top - 0.085)
    square(cell, MCON, x, top - 0.25, 0.17)
    return (x, "vss" if kind == "p" else "vdda", top - 0.395, top - 0.105), x0 + 0.41


def tap_column(cell, x0, bottom, top, kind):
    """A substrate (kind "p") or well (kind "n") tap over a given height; returns its stub."""
    rect(cell, TAP, x0, bottom, x0 + 0.41, top)
    rect(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, bottom - 0.125, x0 + 0.535, top + 0.125)
    x = x0 + 0.205
    cuts(cell, LICON, 0.17, 0.17, x - 0.085, bottom + 0.12, x + 0.085, top - 0.12)
    rect(cell, LI, x - 0.165, bottom + 0.035, x + 0.165, top - 0.035)
    cuts(cell, MCON, 0.17, 0.19, x - 0.085, bottom + 0.12, x + 0.085, top - 0.12)
    return (x, "vss" if kind == "p" else "vdda", bottom + 0.06, top - 0.06)
