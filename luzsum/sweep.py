"""MAC error of the column against the width of the charge switch and of the transfer switch."""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import column, deck, directed, waves

CHARGE_WIDTHS = (0.42, 0.84, 1.1, 1.5, 2.2, 4.4)
TRANSFER_WIDTHS = (0.84, 1.68, 3.36, 6.72)
NEIGHBOURS = (0.42, 0.84, 1.1)   # the chosen charge switch and its neighbours, swept at the other corners
NOMINAL = {"wcharge": 0.84, "wtransfer": 0.84}
FRAMES = ("discarded_first_frame", "full_scale_high", "full_scale_low", "mixed_after_low", "one_weight_high", "distinct_inputs")
WORKERS = 4


def settings(corner="tt"):
    if corner != "tt":
        return [NOMINAL | {"wcharge": width} for width in NEIGHBOURS]
    return ([NOMINAL | {"wcharge": width} for width in CHARGE_WIDTHS]
            + [NOMINAL | {"wtransfer": width} for width in TRANSFER_WIDTHS if width != NOMINAL["wtransfer"]])


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    """A SPICE capacitance such as 1.2f, 3.4fF, 0.5p or 2e-15."""
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)f?", text.lower())
    if not found:
        raise ValueError(f"capacitor value {text!r} is garbled")
    return float(found[1]) * SCALE[found[2]]


def node_farads(netlist_text, node):
    """Sum of the capacitors in a netlist that touch node (an extracted netlist's wiring load)."""
    values = [farads(fields[3]) for fields in map(str.split, netlist_text.splitlines())
              if len(fields) >= 4 and fields[0][0].lower() == "c" and node in fields[1:3]]
    if not values:
        raise ValueError(f"no capacitor touches {node}")
    return sum(values)


def core_figures(log_text):
    """{'cp_ff': ..., 'cx_ff': ...} printed by the core bench."""
    found = dict(re.findall(r"(?m)^(cp_ff|cx_ff) = (\S+)$", log_text))
    if set(found) != {"cp_ff", "cx_ff"}:
        raise ValueError("the core bench's log has no cp_ff and cx_ff")
    return {name: float(value) for name, value in found.items()}


def effective_loads(extracted_log, schematic_log):
    """(row, summing) loads in farads that bring the schematic's probed parasitics to the extracted core's."""
    extracted, schematic = core_figures(extracted_log), core_figures(schematic_log)
    row, summing = extracted["cx_ff"] - schematic["cx_ff"], extracted["cp_ff"] - schematic["cp_ff"]
    if row <= 0 or summing <= 0:
        raise ValueError(f"the extracted core probes below the schematic: {row:.3f} fF on a row node, {summing:.3f} fF on the summing node")
    return row * 1e-15, summing * 1e-15


def loaded(netlist_text, row_farads, sum_farads):
    """The schematic with lumped wiring loads on every row node and on the summing node."""
    loads = {"mac_row": f"cxload x vss {row_farads:.4e}", "mac_core": f"cpload sum vss {sum_farads:.4e}"}
    for cell, line in loads.items():
        netlist_text, count = re.subn(rf"(?im)^(\.ends\s+{cell}\b)", f"{line}\n\\1", netlist_text)
        if count != 1:
            raise ValueError(f"the netlist has no single .ends {cell}")
    return netlist_text


def sized(netlist_text, widths):
    """The netlist with mac_core's default switch widths replaced."""
    found = re.search(r"(?ims)^\.subckt\s+mac_core\b.*?(?=^[^+])", netlist_text)
    if not found:
        raise ValueError("the netlist has no mac_core")
    statement = found[0]
    for name, width in widths.items():
        statement, count = re.subn(rf"\b{name}=[\d.]+", f"{name}={width}", statement)
        if count != 1:
            raise ValueError(f"mac_core has no default for {name}")
    return netlist_text[:found.start()] + statement + netlist_text[found.end():]


def one(folder, header, netlist_text, vectors, widths):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(sized(netlist_text, widths))
    stop = directed.frame_start_ns(len(vectors)) + 8.0
    path = deck.run(folder, "luzsum column switch width sweep", header, netlist, directed.stimulus(vectors),
                    column.SIGNALS, stop)
    unit, summing = column.capacitances(netlist.read_text(), os.environ.get("SIGNOFF_CAP", "typ"))
    records = column.measure(waves.read(path, column.SIGNALS), vectors, unit, summing)
    return widths | column.figures(records)


def plot(records, path):
    """Charge-switch curve of every record and the transfer-switch curve where it was swept; records is {label: rows}."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter, ScalarFormatter

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for label, rows in records.items():
        rows = [row for row in rows if row["mac_error_pct"] == row["mac_error_pct"]]
        # The transfer switch was swept at whichever charge switch was chosen when the record was made.
        held = {row["wcharge"] for row in rows if row["wtransfer"] != NOMINAL["wtransfer"]}
        for name, switch in (("wcharge", "charge"), ("wtransfer", "transfer")):
            if name == "wcharge":
                chosen = [row for row in rows if row["wtransfer"] == NOMINAL["wtransfer"]]
            else:
                chosen = [row for row in rows if row["wcharge"] in held]
            points = sorted((row[name], row["mac_error_pct"]) for row in chosen)
            if len(points) > 1:
                axis.plot(*zip(*points), "o-" if name == "wcharge" else "s--", markersize=4, label=f"{switch}, {label}")
    axis.axhline(1.0, color="grey", linestyle="--", linewidth=1)
    axis.set_xscale("log")
    axis.set_xticks([0.42, 0.84, 1.5, 3.36, 6.72])
    axis.xaxis.set_major_formatter(ScalarFormatter())
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.tick_params(axis="x", labelsize=7)
    axis.set_xlabel("switch width, NMOS and PMOS (um)")
    axis.set_ylabel("worst MAC error (% of full scale)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def read_record(path):
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    return [{"wcharge": float(record["wcharge_um"]), "wtransfer": float(record["wtransfer_um"]),
             "mac_error_pct": float(record["mac_error_pct"])} for record in csv.DictReader(lines)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the switch widths of mac_core in the whole column")
    parser.add_argument("--output", default="doc/sweep/{corner}.csv", help="record; {corner} is the corner's name")
    parser.add_argument("--loads", type=Path, help="extracted mac_core whose wiring loads are added to the schematic")
    parser.add_argument("--row-node", default="xrow0_x", help="a row node's name in the extracted netlist")
    parser.add_argument("--effective", type=Path, nargs=2, metavar=("EXTRACTED", "SCHEMATIC"),
                        help="core bench logs of the extracted core and of the schematic; their probed difference is lumped in")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/sweep")))
    parser.add_argument("--plot", type=Path, help="draw the records given by --records here and stop")
    parser.add_argument("--records", type=Path, nargs="*", default=[])
    args = parser.parse_args(argv)
    if args.plot:
        plot({path.stem.replace("_", " "): read_record(path) for path in args.records}, args.plot)
        return 0
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not header or not netlist or not corner:
        print("the sweep runs as a signoff command bench, which gives it a corner, a model header and a netlist", file=sys.stderr)
        return 1
    every = {name: (name, weights, inputs) for name, weights, inputs in directed.read("tests/cases/directed.csv")}
    vectors = [every[name] for name in FRAMES]
    netlist_text = Path(netlist).read_text()
    note = "schematic"
    if args.loads:
        try:
            extracted = args.loads.read_text()
            row, summing = node_farads(extracted, args.row_node), node_farads(extracted, "sum")
            netlist_text = loaded(netlist_text, row, summing)
        except (OSError, ValueError) as error:
            print(f"sweep failed: {error}", file=sys.stderr)
            return 1
        note = f"schematic with the extracted wiring loads of {args.loads.name}: {row * 1e15:.3f} fF on each row node, {summing * 1e15:.3f} fF on the summing node"
    elif args.effective:
        try:
            row, summing = effective_loads(*(path.read_text() for path in args.effective))
            netlist_text = loaded(netlist_text, row, summing)
        except (OSError, ValueError) as error:
            print(f"sweep failed: {error}", file=sys.stderr)
            return 1
        note = (f"schematic with the extracted core's probed parasitics less the schematic's (bench core at tt): "
                f"{row * 1e15:.3f} fF on each row node, {summing * 1e15:.3f} fF on the summing node")
    points = settings(corner)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(one, args.folder / f"point{index}", header, netlist_text, vectors, widths)
                for index, widths in enumerate(points)]
        rows, failures = [], []
        for widths, job in zip(points, jobs):
            try:
                rows.append(job.result())
            except (RuntimeError, ValueError, waves.WaveformError, column.PhaseError) as error:
                failures.append(f"{widths}: {error}")
                rows.append(widths | {"mac_error_pct": float("nan"), "code_error_lsb": float("nan")})
    output = Path(args.output.format(corner=corner))
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as stream:
        stream.write(f"# Generated by make sweep (python3 -m luzsum.sweep) at corner {corner}, {note}; "
                     f"worst of frames {', '.join(FRAMES[1:])}\n")
        table = csv.writer(stream)
        table.writerow(["wcharge_um", "wtransfer_um", "mac_error_pct", "code_error_lsb"])
        for row in rows:
            table.writerow([row["wcharge"], row["wtransfer"], f"{row['mac_error_pct']:.4f}", f"{row['code_error_lsb']:.3f}"])
    for row in rows:
        print(f"wcharge {row['wcharge']} um, wtransfer {row['wtransfer']} um: MAC error {row['mac_error_pct']:.4f} %")
    for failure in failures:
        print(f"sweep point failed: {failure}", file=sys.stderr)
    print(f"sweep_points = {len(rows) - len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
