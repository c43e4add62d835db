"""The README's table of results, from the values that signoff wrote for each row."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from . import markers

BEGIN = "<!-- results: written by make summary from each configuration's spec/values.csv -->"
END = "<!-- end of results -->"

# What each bench simulates. signoff's own netlist column reads "configured" for the column
# benches, which simulate every drawn block as extracted.
SOURCES = {
    "column": "extracted core and readout",
    "offset": "extracted core and readout",
    "ripple": "extracted core and readout",
    "power": "extracted core and readout, logic as kit cells",
    "buffer": "extracted buffer and CDAC",
    "core": "extracted core and buffer",
    "model": "model against extracted core and readout",
    "model_fit": "model, parameters from extracted core and readout",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
}

# Rows of a block alone, whose bench shares its name with a column bench.
ROW_SOURCES = {
    "buffer_alone_phase_margin": "extracted buffer, CDAC load schematic",
    "cdac_settling": "extracted CDAC, comparator load schematic",
    "comparator_decision": "extracted comparator",
    "phase_dead_time": "extracted phase generator, core load as devices",
}

CONFIGS = ["luzsum", "mac_core", "buffer", "cdac", "comparator", "phase_generator"]


def read_limits(paths):
    """{row: (about, bound text, min, max, unit, stretch)} from the [[spec]] rows of the files, in order."""
    limits = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            bound = " ".join(f"{word} {value}" for word, value in (("at least", low), ("at most", high)) if value is not None)
            limits[spec["name"]] = (spec.get("about", ""), bound, low, high, spec.get("unit", ""), spec.get("stretch", False),
                                    spec["figure"].split(".")[0])
    return limits


def worst_rows(values_path, limits_paths):
    """[(row, about, limit, worst, unit, where, source)] with each row's worst value."""
    if isinstance(limits_paths, (str, Path)):
        limits_paths = [limits_paths]
    found = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            found.setdefault(record["row"], []).append(record)
    rows = []
    for name, (about, bound, low, high, unit, stretch, bench) in read_limits(limits_paths).items():
        source = ROW_SOURCES.get(name, SOURCES.get(bench))
        if source is None:
            raise KeyError(f"no source recorded for bench {bench}")
        records = found.get(name, [])
        if not records:
            rows.append((name + " (stretch)" * stretch, about, bound, "not measured", unit, "", ""))
            continue

        def margin(record):
            value = float(record["value"])
            return min(([value - low] if low is not None else []) + ([high - value] if high is not None else []), default=0)

        worst = min(records, key=margin)
        rows.append((name + " (stretch)" * stretch, about, bound, f"{float(worst['value']):.4g}", unit, worst["where"], source))
    return rows


def table(rows):
    lines = ["| Row | About | Limit | Worst | Unit | Where | Source |", "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the results table into the README and the datasheet")
    parser.add_argument("--config", nargs=2, action="append", metavar=("VALUES", "LIMITS"),
                        help="a configuration's values.csv and a comma-separated list of the files holding its rows")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv)
    configs = args.config or [(f"build/signoff/{name}/spec/values.csv", f"signoff/{name}.limits.toml,signoff/{name}.toml")
                              for name in CONFIGS]
    try:
        rows = [row for values, limits in configs for row in worst_rows(values, limits.split(","))]
        documents = {path: path.read_text() for path in (args.readme, args.datasheet)}
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"summary failed: {error}", file=sys.stderr)
        return 1
    try:
        written = {path: markers.replace_block(text, BEGIN, END, table(rows)) for path, text in documents.items()}
    except ValueError as error:
        print(f"summary failed: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
