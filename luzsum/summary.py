"""The README's table of results, from the values that signoff wrote for each row."""

import argparse
import csv
import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by make summary from build/signoff/luzsum/spec/values.csv -->"
END = "<!-- end of results -->"


def worst_rows(values_path, limits_path):
    """[(row, about, limit, worst, unit, where, netlist)] with each row's worst value."""
    limits = {}
    text = Path(limits_path).read_text()
    for block in re.split(r"(?m)^\[\[spec\]\]\s*$", text)[1:]:
        fields = dict(re.findall(r'(?m)^(\w+)\s*=\s*"?([^"\n]*)"?\s*$', block))
        low, high = (float(fields[key]) if key in fields else None for key in ("min", "max"))
        bound = " ".join(f"{word} {fields[key]}" for key, word in (("min", "at least"), ("max", "at most")) if key in fields)
        limits[fields["name"]] = (fields.get("about", ""), bound, low, high, fields.get("unit", ""), fields.get("stretch") == "true")
    found = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            found.setdefault(record["row"], []).append(record)
    rows = []
    for name, (about, bound, low, high, unit, stretch) in limits.items():
        records = found.get(name, [])
        if not records:
            rows.append((name, about, bound, "not measured", unit, "", ""))
            continue

        def margin(record):
            value = float(record["value"])
            return min(([value - low] if low is not None else []) + ([high - value] if high is not None else []), default=0)

        worst = min(records, key=margin)
        rows.append((name + " (stretch)" * stretch, about, bound, f"{float(worst['value']):.4g}", unit, worst["where"], worst["netlist"]))
    return rows


def table(rows):
    lines = ["| Row | About | Limit | Worst | Unit | Where | Netlist |", "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the results table into the README")
    parser.add_argument("--values", type=Path, default=Path("build/signoff/luzsum/spec/values.csv"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/luzsum.limits.toml"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    args = parser.parse_args(argv)
    try:
        rows = worst_rows(args.values, args.limits)
    except (OSError, KeyError, ValueError) as error:
        print(f"summary failed: {error}", file=sys.stderr)
        return 1
    text = args.readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"{args.readme} has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    args.readme.write_text(head + BEGIN + "\n" + table(rows) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
