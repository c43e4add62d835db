"""Area of the drawn blocks from their layouts, beside each schematic's device footprint."""

import argparse
import re
import sys
from pathlib import Path

from . import markers

BLOCKS = ["mac_core", "phase_generator", "buffer", "cdac", "comparator"]

# FOOTPRINT RULE
# A transistor takes its gate plus a contacted diffusion on each side and the well and
# spacing around it, and a MIM unit its plate plus the 0.84 um capm spacing.
DIFFUSION_UM = 0.9
WIDTH_MARGIN_UM = 0.6
CAPM_SPACING_UM = 0.84


class NetlistError(ValueError):
    """A line of a block netlist could not be read."""


def subcircuits(text):
    """{name: (defaults, [instance lines])} of every .subckt in text, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found, open_ones = {}, []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            open_ones.append(found.setdefault(words[1], (defaults, [])))
        elif keyword == ".ends":
            if not open_ones:
                raise NetlistError(".ends without .subckt")
            open_ones.pop()
        elif open_ones and keyword.startswith("x"):
            open_ones[-1][1].append(words)
    return found


def value(text, params):
    """A number, or a braced expression over the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, params))
        except Exception as error:
            raise NetlistError(f"cannot evaluate {text}: {error}") from None
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def footprint(name, library, params=None, depth=0):
    """(transistor um2, MIM um2) of subcircuit name under the footprint rule."""
    if depth > 10:
        raise NetlistError(f"{name} nests too deep")
    defaults, instances = library[name]
    scope = {key: value(text, {}) for key, text in defaults.items()} | (params or {})
    transistors = capacitors = 0.0
    for words in instances:
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        count = value(settings.get("m", "1"), scope)
        if model.startswith("sky130_fd_pr__cap_mim"):
            width, length = value(settings["w"], scope), value(settings["l"], scope)
            capacitors += count * (width + CAPM_SPACING_UM) * (length + CAPM_SPACING_UM)
        elif model.startswith("sky130_fd_pr__"):
            width, length = value(settings["w"], scope), value(settings["l"], scope)
            transistors += count * (width + WIDTH_MARGIN_UM) * (length + 2 * DIFFUSION_UM)
        elif model in library:
            inner = {key: value(text, scope) for key, text in settings.items() if key != "m"}
            device, plate = footprint(model, library, inner, depth + 1)
            transistors += count * device
            capacitors += count * plate
        else:
            raise NetlistError(f"{name}: unknown model or subcircuit {model}")
    return transistors, capacitors


def footprints(spice_folder):
    """{block: device footprint in um2} from each block's schematic."""
    found = {}
    for block in BLOCKS:
        library = subcircuits((spice_folder / f"{block}.sp").read_text())
        if block not in library:
            raise NetlistError(f"{block}.sp holds no subcircuit {block}")
        found[block] = sum(footprint(block, library))
    return found


BEGIN = "<!-- area: written by make summary (python3 -m luzsum.area) from the layouts and spice/ -->"
END = "<!-- end of area -->"


def drawn_size(gds):
    """(width, height) in um of the top cell's bounding box."""
    import klayout.db

    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def table(sizes, rules):
    lines = ["| Block | Drawn (um) | Area (um2) | Device footprint (um2) | Area over footprint |", "|---|---|---|---|---|"]
    for block in BLOCKS:
        width, height = sizes[block]
        lines.append(f"| {block} | {width:.2f} x {height:.2f} | {width * height:,.0f} | {rules[block]:,.0f} | "
                     f"{width * height / rules[block]:.1f} |")
    total = sum(width * height for width, height in sizes.values())
    lines.append(f"| all blocks | | {total:,.0f} | {sum(rules.values()):,.0f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the drawn area of every block into the datasheet")
    parser.add_argument("--spice", type=Path, default=Path("spice"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of BLOCK.gds")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv)
    try:
        rules = footprints(args.spice)
        sizes = {block: drawn_size(args.gds / f"{block}.gds") for block in BLOCKS}
        text = args.datasheet.read_text()
    except (OSError, ImportError, NetlistError, KeyError) as error:
        print(f"area failed: {error}", file=sys.stderr)
        return 1
    try:
        args.datasheet.write_text(markers.replace_block(text, BEGIN, END, table(sizes, rules)))
    except ValueError as error:
        print(f"{args.datasheet}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
