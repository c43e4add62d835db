"""Draws the phase generator (phase delays and gates, phase and reset drivers, clock buffer) into a GDS file."""

import sys
from pathlib import Path

import klayout.db as db

from kit import (MET1, MET2, MET3, NWELL, VIA1, VIA2, cuts, label, nm, rect, stripe, tap_column)

# TRACKS AND LINES
TRACK_GAP = 0.2
WIDE = 0.8            # supplies and the phase outputs, which carry the drivers' edge current
RESET_LINE = 0.5      # reset outputs, 8 to 20 um of switch gate each
LINE_GAP = 0.6
WIDTHS = {"vdda": WIDE, "vss": WIDE, "phi1": WIDE, "phi2": WIDE,
          "rstc": RESET_LINE, "rstcb": RESET_LINE, "rstf": RESET_LINE, "rstfb": RESET_LINE}
INPUTS = ["win1", "win2", "rstw", "clk", "clkout"]
OUTPUTS = ["rstc", "rstcb", "phi2", "phi1", "rstf", "rstfb"]
LINES = ["vss", "rstc", "vdda"] + OUTPUTS[1:] + INPUTS   # vdda between the two coarse reset drives

# STRIPS
# Each column holds an nfet stripe under a pfet stripe with the same terms, so an inverter's n and p
# share their gate and drain x. Signals run east to west, so the drivers sit by the port lines and the
# complementary reset drives do not run side by side across a strip. The delay chain keeps one
# inverter a column in signal order, because its nodes carry only 2 to 12 fF of gate and their wiring
# adds straight to the dead time. Columns are (n width, n length, n terms, p width, p length, p terms),
# written west to east in signal order and mirrored; the 16 um phase driver pfets are two 8 um fingers.
DELAY_N_LENGTH = 1.9   # as the schematic's delay stages
DELAY_P_LENGTH = 1.1


def phase_columns(index):
    name = f"phi{index}"
    window = f"win{index}"
    chain = [window, f"{window}b", f"{window}d1", f"{window}d2", f"{window}dly"]
    columns = []
    for stage, (before, after) in enumerate(zip(chain, chain[1:])):
        long = stage in (1, 2)
        columns.append((0.42, DELAY_N_LENGTH if long else 0.15, ["vss", before, after],
                        0.42 if long else 0.84, DELAY_P_LENGTH if long else 0.15, ["vdda", before, after]))
    columns += [
        "tap",
        (1.0, 0.15, [f"{name}n", f"{window}dly", None, window, "vss"],
         1.0, 0.15, [f"{name}n", f"{window}dly", "vdda", window, f"{name}n"]),
        (1.0 if index == 1 else 0.5, 0.15, ["vss", f"{name}n", f"{name}m"],
         2.0 if index == 1 else 1.0, 0.15, ["vdda", f"{name}n", f"{name}m"]),
        (1.5, 0.15, ["vss", f"{name}m", f"{name}x"], 3.0, 0.15, ["vdda", f"{name}m", f"{name}x"]),
        (5.0, 0.15, ["vss", f"{name}x", name], 8.0, 0.15, ["vdda", f"{name}x", name, f"{name}x", "vdda"]),
    ]
    if index == 1:
        columns += [
            (1.26, 0.15, ["vss", "phi1m", "rstfx"], 2.52, 0.15, ["vdda", "phi1m", "rstfx"]),
            (2.0, 0.15, ["rstf", "rstfx", "vss", "phi1m", "rstfb"], 5.5, 0.15, ["rstf", "rstfx", "vdda", "phi1m", "rstfb"]),
        ]
    return columns


def westward(columns):
    return [column if column == "tap" else (*column[:2], column[2][::-1], *column[3:5], column[5][::-1])
            for column in reversed(columns)]


PHASE1 = westward(phase_columns(1))
PHASE2 = westward(phase_columns(2))
CLOCK_AND_RESET = westward([
    (1.0, 0.15, ["clkb", "clk", "vss"], 2.0, 0.15, ["clkb", "clk", "vdda"]),
    (3.0, 0.15, ["clkout", "clkb", "vss"], 6.0, 0.15, ["clkout", "clkb", "vdda"]),
    (0.84, 0.15, ["rstwb", "rstw", "vss", "rstwb", "rstcx"], 1.68, 0.15, ["rstwb", "rstw", "vdda", "rstwb", "rstcx"]),
    (2.5, 0.15, ["rstc", "rstwb", "vss", "rstcx", "rstcb"], 7.0, 0.15, ["rstc", "rstwb", "vdda", "rstcx", "rstcb"]),
])
STRIP_GAP = 1.0       # vdda rail of one strip to the vss rail of the next
COLUMN_GAP = 1.0

layout = db.Layout()
layout.dbu = 0.001


def flipped_stripe(top, name, x0, bottom, width, length, terms, kind, below):
    """A stripe with its gate contacts underneath, as an instance mirrored about y = bottom + width."""
    cell = layout.create_cell(name)
    stubs, right, _ = stripe(cell, x0, width, width, length, terms, kind, False, below)
    axis = bottom + width
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 0, nm(axis))))
    return [(x, net, axis - high, axis - low) for x, net, low, high in stubs], right


def assign_tracks(spans, widths):
    """Left-edge channel assignment: nets whose spans do not overlap share a track.

    spans: {net: (left, right)}; returns {net: track index} and each track's width.
    """
    ends = []
    slots = {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        left, right = spans[net]
        for index, end in enumerate(ends):
            if end + 0.6 < left:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = right
        slots[net] = index
    track_widths = [max(widths.get(net, 0.3) for net in slots if slots[net] == index) for index in range(len(ends))]
    return slots, track_widths


def draw_strip(top, name, columns, x0, floor, lines):
    """One strip from y = floor: vss rail, nfets, channel, pfets, vdda rail; returns its top and tracks."""
    devices = [column for column in columns if column != "tap"]
    n_height = max(0.84, max(column[0] for column in devices))
    p_height = max(0.84, max(column[3] for column in devices))
    vss_y = floor + WIDE / 2
    n_top = vss_y + WIDE / 2 + 0.6 + n_height

    # DEVICE COLUMNS
    taps = [x0]
    x = x0 + 0.41 + 0.8
    lower, upper = [], []
    placed = []
    for index, column in enumerate(columns):
        if column == "tap":
            taps.append(x - 0.2)
            x += 0.41 + 0.6 + COLUMN_GAP
            continue
        n_width, n_length, n_terms, p_width, p_length, p_terms = column
        stubs, n_right, _ = stripe(top, x, n_top, n_width, n_length, n_terms, "n", False, {"vss"})
        lower += stubs
        placed.append((x, index, p_width, p_length, p_terms))
        x = max(n_right, x + 0.29 + (len(p_terms) - 1) * max(0.5, p_length / 2 + 0.25)) + COLUMN_GAP
    right = x - COLUMN_GAP + 0.8
    taps.append(right)
    lower += [tap_column(top, tap_x, n_top - n_height, n_top, "p") for tap_x in taps]

    # CHANNEL
    # The nfet stubs rise and the pfet stubs fall into it; the pairs line up, so a rising and a
    # falling stub of different nets never meet within a column.
    drops = {}
    for stub_x, net, _, _ in lower:
        if net != "vss":
            drops.setdefault(net, []).append(stub_x)
    p_stub_x = {}
    for column_x, _, _, p_length, p_terms in placed:
        pitch = max(0.5, p_length / 2 + 0.25)
        for position, net in enumerate(p_terms):
            if net not in (None, "vdda"):
                p_stub_x.setdefault(net, []).append(column_x + 0.145 + position * pitch)
    for net, xs in p_stub_x.items():
        drops.setdefault(net, []).extend(xs)
    spans = {}
    for net, xs in drops.items():
        left = lines[net][0] if net in lines else min(xs)
        spans[net] = (left, max(xs))
    slots, track_widths = assign_tracks(spans, WIDTHS)
    track_y = []
    y = n_top + 0.85
    for width in track_widths:
        track_y.append(y + width / 2)
        y += width + TRACK_GAP
    tracks = {net: (track_y[slot], track_widths[slot]) for net, slot in slots.items()}
    p_bottom = y - TRACK_GAP + 0.65

    for column_x, column, p_width, p_length, p_terms in placed:
        stubs, _ = flipped_stripe(top, f"{name}_p{column}", column_x, p_bottom, p_width, p_length, p_terms, "p",
                                  {"vdda"})
        upper += stubs
    upper += [tap_column(top, tap_x, p_bottom, p_bottom + p_height, "n") for tap_x in taps]
    rect(top, NWELL, x0 - 0.65, p_bottom - 0.65, right + 0.41 + 0.65, p_bottom + p_height + 0.65)
    vdda_y = p_bottom + p_height + 0.6 + WIDE / 2
    tracks["vss"] = (vss_y, WIDE)
    tracks["vdda"] = (vdda_y, WIDE)

    rising = [(stub_x, net) for stub_x, net, _, _ in lower if net != "vss"]
    falling = [(stub_x, net) for stub_x, net, _, _ in upper if net != "vdda"]
    for (x_low, low_net), (x_high, high_net) in ((a, b) for a in rising for b in falling):
        assert low_net == high_net or abs(x_low - x_high) > 0.4 or tracks[low_net][0] < tracks[high_net][0], \
            f"{low_net} and {high_net} stubs cross near x = {x_low:.2f}"

    # STUBS AND TRACKS
    xs_by_net = {}
    for stub_x, net, low, high in lower + upper:
        y = tracks[net][0]
        rect(top, MET1, stub_x - 0.13, min(low, y - 0.16), stub_x + 0.13, max(high, y + 0.16))
        cuts(top, VIA1, 0.15, 0.17, stub_x - 0.075, y - 0.075, stub_x + 0.075, y + 0.075)
        xs_by_net.setdefault(net, []).append(stub_x)
    for net, xs in xs_by_net.items():
        y, width = tracks[net]
        if net in lines:
            line_x, line_width = lines[net]
            xs.append(line_x - line_width / 2)
            cuts(top, VIA2, 0.2, 0.2, line_x - line_width / 2 + 0.1, y - width / 2 + 0.05,
                 line_x + line_width / 2 - 0.1, y + width / 2 - 0.05)
        rect(top, MET2, min(xs) - 0.2, y - width / 2, max(xs) + 0.2, y + width / 2)
    return vdda_y + WIDE / 2, tracks


def draw(path):
    top = layout.create_cell("phase_generator")

    # LINES
    # Every port leaves on a met3 line west of the strips: the outputs and vdda through the top edge,
    # which faces the core's phase lines, and the inputs, clkout and vss through the bottom edge.
    lines = {}
    x = LINE_GAP
    for net in LINES:
        width = WIDTHS.get(net, 0.4)
        lines[net] = (x + width / 2, width)
        x += width + LINE_GAP
    strip_x = x + 1.0

    # STRIPS, clock and coarse reset at the bottom, phase 1 at the top
    strips = []
    floor = 0.0
    for name, columns in (("clock", CLOCK_AND_RESET), ("phase2", PHASE2), ("phase1", PHASE1)):
        ceiling, tracks = draw_strip(top, f"phase_generator_{name}", columns, strip_x, floor, lines)
        strips.append(tracks)
        floor = ceiling + STRIP_GAP
    ceiling = floor

    # PORTS
    for net, (x, width) in lines.items():
        ends = [edge for tracks in strips if net in tracks
                for edge in (tracks[net][0] - tracks[net][1] / 2 - 0.1, tracks[net][0] + tracks[net][1] / 2 + 0.1)]
        if net in OUTPUTS or net == "vdda":
            rect(top, MET3, x - width / 2, 0.0 if net == "vdda" else min(ends), x + width / 2, ceiling)
            label(top, MET3, net, x, ceiling - 0.15)
        else:
            rect(top, MET3, x - width / 2, 0.0, x + width / 2, max(ends))
            label(top, MET3, net, x, 0.15)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    bbox = top.bbox()
    print(f"phase_generator: {bbox.width() * 1e-3:.2f} x {bbox.height() * 1e-3:.2f} um")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/phase_generator.gds"))
