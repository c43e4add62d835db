"""Top-plate and replica parasitics of the CDAC, read from the netlist that a run simulated."""

import argparse
import os
import sys
from pathlib import Path

PLATES = ("top", "rep")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(token):
    """A SPICE number such as 4.5e-14, 45f or 0.045p."""
    text = token.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{token!r} is not a number") from None


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = []
        elif inside is not None and words[0].lower() == ".ends":
            return inside
        elif inside is not None:
            inside.append(line)
    raise NetlistError(f"no complete .subckt {name}")


def plate_farads(elements, plates=PLATES):
    """Wiring capacitance on each plate net: every C element with one terminal on it, the MIM units excluded."""
    found = {plate: 0.0 for plate in plates}
    capacitors = 0
    for line in elements:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line {line!r} has no value")
        capacitors += 1
        farads = value(words[3])
        first, second = words[1], words[2]
        for plate in plates:
            if (first == plate) != (second == plate):
                found[plate] += farads
    return found, capacitors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="default: cells.spice in $SIGNOFF_DIR")
    parser.add_argument("--cell", default="cdac")
    args = parser.parse_args(argv)
    path = args.netlist or Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        print(f"cdac: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        found, capacitors = plate_farads(subcircuit(text, args.cell))
    except NetlistError as error:
        print(f"cdac: {path}: {error}", file=sys.stderr)
        return 1

    # A schematic has no wiring capacitors, so it gets no figure rather than a zero.
    if capacitors == 0:
        print(f"cdac: {args.cell} in {path} holds no wiring capacitance (schematic), no parasitic figures")
        return 0
    for plate, farads in found.items():
        print(f"{plate}_parasitic_ff = {farads * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
