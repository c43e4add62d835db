"""Wiring capacitance and junction size of matched node pairs in a netlist extracted by Magic."""

import argparse
import math
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number in SI units, with the usual scale letter."""
    found = NUMBER.match(text.lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    result = float(found.group(1)) * SCALE.get(found.group(2), 1.0)
    if not math.isfinite(result):
        raise NetlistError(f"{text!r} is not finite")
    return result


def read(path):
    """Capacitors between each two nets (farads) and the drain and source junctions of each net.

    Returns couplings {frozenset of two nets: farads} and junctions {net: [area um2, perimeter um]}.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    couplings = {}
    junctions = {}
    devices = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: a capacitor needs two nets and a value")
            pair = frozenset(fields[1:3])
            couplings[pair] = couplings.get(pair, 0.0) + value(fields[3])
        elif kind == "X" and len(fields) > 6 and "=" in fields[-1]:
            devices += 1
            drain, source = fields[1], fields[3]
            settings = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            try:
                sides = [(drain, settings["ad"], settings["pd"]), (source, settings["as"], settings["ps"])]
            except KeyError as error:
                raise NetlistError(f"{path}:{number}: device without {error.args[0]}") from None
            for net, area, perimeter in sides:
                totals = junctions.setdefault(net, [0.0, 0.0])
                totals[0] += value(area)
                totals[1] += value(perimeter)
    if not couplings or not devices:
        raise NetlistError(f"{path} holds {len(couplings)} capacitors and {devices} devices")
    return couplings, junctions


def pair_figures(couplings, junctions, first, second):
    """Totals of two nets, their difference (first less second) and the capacitance between them, in fF."""
    totals = []
    for net in (first, second):
        if not any(net in pair for pair in couplings):
            raise NetlistError(f"no capacitor touches {net}")
        totals.append(sum(farads for pair, farads in couplings.items() if net in pair) * 1e15)
    return {
        "first_fF": totals[0],
        "second_fF": totals[1],
        "difference_fF": totals[0] - totals[1],
        "between_fF": couplings.get(frozenset((first, second)), 0.0) * 1e15,
        "junction_area_difference_um2": junctions.get(first, [0.0, 0.0])[0] - junctions.get(second, [0.0, 0.0])[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="matched nets as first:second")
    arguments = parser.parse_args(argv)
    try:
        couplings, junctions = read(arguments.netlist)
        for text in arguments.pairs:
            first, _, second = text.partition(":")
            if not first or not second:
                raise NetlistError(f"{text!r} is not a pair of nets")
            figures = pair_figures(couplings, junctions, first, second)
            print(f"{first} = {figures['first_fF']:.3f} fF, {second} = {figures['second_fF']:.3f} fF")
            print(f"{first}_{second}_difference_fF = {figures['difference_fF']:.3f}")
            print(f"{first}_{second}_between_fF = {figures['between_fF']:.3f}")
            print(f"{first}_{second}_junction_area_difference_um2 = {figures['junction_area_difference_um2']:.4f}")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
