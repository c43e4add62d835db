"""Table of the block targets at the crossed corners, from the values that signoff sim wrote."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from . import markers

BEGIN = "<!-- crossed: written by make crossed from build/crossed/spec/values.csv -->"
END = "<!-- end of crossed -->"


def limits(config_path):
    """[(row, about, low, high, unit)] in the order of the configuration; corner names in order."""
    config = tomllib.loads(Path(config_path).read_text())
    rows = [(spec["name"], spec.get("about", spec["name"]), spec.get("min"), spec.get("max"), spec.get("unit", ""))
            for spec in config.get("spec", [])]
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not rows or not corners:
        raise ValueError(f"{config_path} has no rows or no corners")
    return rows, corners


def values(values_path):
    """{(row, corner): worst value} from signoff's values.csv; 'where' may carry a temperature after the corner."""
    found = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            found.setdefault((record["row"], corner), []).append(float(record["value"]))
    return found


def misses(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def table(rows, corners, found):
    """Markdown table, row by corner; a missed target is marked, a value not measured says so."""
    lines = ["| Target | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    failed = []
    for name, about, low, high, unit in rows:
        bound = " ".join(f"{word} {value:g}" for word, value in (("at least", low), ("at most", high)) if value is not None)
        cells = []
        for corner in corners:
            measured = found.get((name, corner))
            if not measured:
                cells.append("not measured")
                failed.append((name, corner, None))
                continue
            worst = min(measured) if low is not None else max(measured)
            if misses(worst, low, high):
                cells.append(f"**{worst:.4g}** missed")
                failed.append((name, corner, worst))
            else:
                cells.append(f"{worst:.4g}")
        lines.append(f"| {about} | {f'{bound} {unit}'.strip()} | " + " | ".join(cells) + " |")
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the crossed-corner table into its record")
    parser.add_argument("--values", type=Path, default=Path("build/crossed/spec/values.csv"))
    parser.add_argument("--config", type=Path, default=Path("bench/crossed.toml"))
    parser.add_argument("--record", type=Path, default=Path("doc/crossed_corners.md"))
    args = parser.parse_args(argv)
    try:
        rows, corners = limits(args.config)
        text, failed = table(rows, corners, values(args.values))
        record = args.record.read_text()
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossed-corner table failed: {error}", file=sys.stderr)
        return 1
    try:
        args.record.write_text(markers.replace_block(record, BEGIN, END, text))
    except ValueError as error:
        print(f"{args.record}: {error}", file=sys.stderr)
        return 1
    for name, corner, worst in failed:
        print(f"crossed: {name} at {corner}: " + ("not measured" if worst is None else f"missed with {worst:.4g}"))
    print(f"crossed_misses = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
