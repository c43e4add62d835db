"""Capacitance of the kit's MIM capacitor at a corner, from the kit's own parameter files."""

import os
import re
from pathlib import Path

CORNER_FILES = {"typ": "nom", "nom": "nom", "low": "low", "high": "high"}


def mim_parameters(cap_corner="typ", pdk_root=None):
    """(farads per um2, width offset in um) of sky130_fd_pr__cap_mim_m3_1."""
    if cap_corner not in CORNER_FILES:
        raise ValueError(f"unknown capacitor corner {cap_corner!r}")
    root = Path(pdk_root or os.environ["PDK_ROOT"])
    path = root / "sky130A/libs.tech/combined/continuous" / f"parameters_cap_{CORNER_FILES[cap_corner]}.spice"
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not found:
            raise ValueError(f"{path} has no {name}")
        nominal, _, shift = found[1].partition("+corner_factor*")
        values[name] = float(nominal) + float(shift or 0)
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_farads(width_um, length_um, cap_corner="typ", pdk_root=None):
    per_area, offset = mim_parameters(cap_corner, pdk_root)
    return per_area * (width_um + offset) * (length_um + offset)


def drawn_capacitors(netlist_text):
    """(row unit, summing capacitor) sizes in um from the mac_core netlist: ((w, l), [(w, l), ...])."""
    row = re.findall(r"(?im)^xcu\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", netlist_text)
    summing = re.findall(r"(?im)^xcsum\d*\s+sum\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", netlist_text)
    if len(row) != 1 or not summing:
        raise ValueError(f"mac_core netlist: found {len(row)} row capacitors and {len(summing)} summing units")
    return tuple(map(float, row[0])), [tuple(map(float, unit)) for unit in summing]
