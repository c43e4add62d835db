#!/usr/bin/env python3
import argparse
import json
import os
import sys
from pathlib import Path

TOP = "sar_logic"
PORT_ORDER = (
    ["clk", "rst_n", "dec", "win1", "win2", "track", "rstw", "en", "clk_cmp"]
    + [f"d{index}" for index in range(6)]
    + [f"code{index}" for index in range(6)]
    + ["valid", "vddd", "vss"]
)
SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"
# hilomap uses one output of a tie cell and leaves the other out of the netlist.
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


class MappingError(Exception):
    pass


def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def read_kit_ports(path):
    """Port order of every .subckt in the kit file, continuation lines joined."""
    ports = {}
    lines = []
    with open(path) as kit:
        for raw in kit:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def port_bit_names(ports):
    """Map each port bit of the top module to its SPICE port name."""
    names = {}
    for name, port in ports.items():
        bits = port["bits"]
        if len(bits) == 1:
            spice_names = [name]
        else:
            offset = port.get("offset", 0)
            indices = [offset + position for position in range(len(bits))]
            if port.get("upto", 0):
                indices.reverse()
            spice_names = [f"{name}{index}" for index in indices]
        for bit, spice_name in zip(bits, spice_names):
            if not isinstance(bit, int):
                raise MappingError(f"port {spice_name} is tied to constant '{bit}'")
            if bit in names:
                raise MappingError(f"ports {names[bit]} and {spice_name} share one net; rerun synthesis with insbuf")
            names[bit] = spice_name
    return names


def net_name(bit, port_names, cell, pin):
    if not isinstance(bit, int):
        raise MappingError(f"pin {pin} of {cell} is tied to constant '{bit}'; map constants to tie cells")
    return port_names.get(bit, f"n{bit}")


def build_netlist(netlist, kit_ports):
    modules = netlist.get("modules", {})
    if TOP not in modules:
        raise MappingError(f"module {TOP} not found in the netlist")
    module = modules[TOP]

    port_names = port_bit_names(module["ports"])
    expected = set(PORT_ORDER) - {"vddd", "vss"}
    found = set(port_names.values())
    if found != expected:
        missing = sorted(expected - found)
        extra = sorted(found - expected)
        raise MappingError(f"port mismatch: missing {missing}, unexpected {extra}")

    instances = []
    counts = {}
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        cell_type = cell["type"]
        if not cell_type.startswith(CELL_PREFIX) or cell_type not in kit_ports:
            raise MappingError(f"cell {cell_name} of type {cell_type} has no kit SPICE model")
        connections = cell["connections"]
        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections and pin in TIE_OUTPUTS.get(cell_type, ()):
                nodes.append(f"open{index}_{pin.lower()}")
                continue
            if pin not in connections:
                raise MappingError(f"pin {pin} of {cell_name} ({cell_type}) is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise MappingError(f"pin {pin} of {cell_name} ({cell_type}) has {len(bits)} bits")
            nodes.append(net_name(bits[0], port_names, cell_name, pin))
        unknown = sorted(set(connections) - set(kit_ports[cell_type]))
        if unknown:
            raise MappingError(f"pins {unknown} of {cell_name} ({cell_type}) are not in the kit subcircuit")
        instances.append(f"x{index} {' '.join(nodes)} {cell_type}")
        counts[cell_type] = counts.get(cell_type, 0) + 1
    return instances, counts


def main():
    parser = argparse.ArgumentParser(description="Write the kit-cell SPICE view of sar_logic.")
    parser.add_argument("netlist", nargs="?", default="build/sar_logic.json", help="JSON netlist from flow/synth.tcl")
    parser.add_argument("output", nargs="?", default="build/sar_logic_cells.sp", help="SPICE file to write")
    parser.add_argument("--kit-spice", default=None, help="the kit's sky130_fd_sc_hd.spice")
    args = parser.parse_args()

    json_path = Path(args.netlist)
    out_path = Path(args.output)
    kit_path = Path(args.kit_spice) if args.kit_spice else default_kit_spice()

    try:
        if not json_path.is_file():
            raise MappingError(f"{json_path} not found; run flow/synth.tcl first")
        if not kit_path.is_file():
            raise MappingError(f"kit cell file {kit_path} not found")
        with open(json_path) as source:
            netlist = json.load(source)
        instances, counts = build_netlist(netlist, read_kit_ports(kit_path))
    except KeyError as error:
        print(f"cells_netlist: error: {json_path} lacks the Yosys field {error}", file=sys.stderr)
        return 1
    except (MappingError, ValueError) as error:
        print(f"cells_netlist: error: {error}", file=sys.stderr)
        return 1

    # Kit cells are left out on purpose, because the sign-off tool includes them once.
    lines = [
        f"* generated by python3 -m luzsum.cells_netlist {args.netlist} {args.output}, do not edit",
        f"* {len(instances)} cells of sky130_fd_sc_hd",
        f".subckt {TOP} {' '.join(PORT_ORDER)}",
        *instances,
        f".ends {TOP}",
    ]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")
    summary = ", ".join(f"{count} {name[len(CELL_PREFIX):]}" for name, count in sorted(counts.items()))
    print(f"wrote {out_path}: {len(instances)} cells ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
