"""CPU of make test scaled to the usual machine speed by the core bench's own CPU in the same run."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# The core bench at tt takes 1.6 CPU-minutes of ngspice at the usual speed (95 s on 2026-12-20).
REFERENCE_CORE_MINUTES = 1.6
CORE_FIGURE = "ngspice_cpu_s"
STAT_FILE = "ngspice_stat.txt"   # ngspice's /proc stat line at the end of its run, written by the deck
CORE_LOG = Path("build/signoff/mac_core/spec/core/tt/post.log")

TIME = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


class CpuError(ValueError):
    """A CPU record is missing or garbled."""


def stat_seconds(text, clock_ticks=None):
    """User plus system CPU of ngspice from its /proc/PID/stat line."""
    clock_ticks = clock_ticks or os.sysconf("SC_CLK_TCK")
    head, _, tail = text.strip().rpartition(")")
    if "(" not in head:
        raise CpuError("the stat line has no command name")
    name = head.split("(", 1)[1]
    if name != "ngspice":
        raise CpuError(f"the stat line is of {name}, not of ngspice")
    fields = tail.split()
    if len(fields) < 13:
        raise CpuError(f"the stat line ends after {len(fields) + 2} fields")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError:
        raise CpuError(f"the stat line holds {fields[11]} and {fields[12]} where CPU ticks belong") from None
    return (user + system) / clock_ticks


def read_stat(path):
    try:
        return stat_seconds(Path(path).read_text())
    except OSError as error:
        raise CpuError(f"cannot read {path}: {error.strerror}") from None


def clock_seconds(word):
    found = TIME.match(word)
    if not found:
        raise CpuError(f"'{word}' is not a time such as 1m2.5s")
    return 60 * int(found.group(1)) + float(found.group(2))


def children_seconds(text):
    """User plus system CPU of the waited-for children, from the two lines of the shell's times."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(words) != 2 for words in lines):
        raise CpuError("times must print two lines of user and system time")
    return sum(clock_seconds(word) for word in lines[1])


def figure(text, name):
    """The one value printed as 'name = value' in a bench log."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise CpuError(f"{len(values)} lines of {name}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise CpuError(f"{name} reads '{values[0]}'") from None
    if not math.isfinite(value) or value <= 0:
        raise CpuError(f"{name} reads {value}")
    return value


def scaled_minutes(test_seconds, core_seconds):
    """make test's CPU-minutes at the speed at which the core bench takes its usual 1.6 CPU-minutes."""
    if test_seconds <= 0 or core_seconds <= 0:
        raise CpuError(f"CPU of {test_seconds} s for make test and {core_seconds} s for the core bench")
    return test_seconds / 60 * REFERENCE_CORE_MINUTES / (core_seconds / 60)


def print_bench(folder):
    """A plain deck's post: the ngspice CPU of its run, from the stat line it left in folder."""
    try:
        seconds = read_stat(folder / STAT_FILE)
    except CpuError as error:
        print(f"ngspice CPU failed: {error}", file=sys.stderr)
        return 1
    print(f"{CORE_FIGURE} = {seconds:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="print make test's CPU scaled by the core bench's CPU, or a bench's ngspice CPU")
    parser.add_argument("--times", type=Path, help="output of the test recipe's times builtin")
    parser.add_argument("--core", type=Path, default=CORE_LOG, help="post log of the core bench at tt")
    parser.add_argument("--bench", type=Path, nargs="?", const=Path(os.environ.get("SIGNOFF_DIR", ".")),
                        help="print the ngspice CPU of the bench run in this folder instead")
    args = parser.parse_args(argv)
    if args.bench is not None:
        return print_bench(args.bench)
    if args.times is None:
        parser.error("--times or --bench is needed")
    try:
        test_seconds = children_seconds(args.times.read_text())
        core_seconds = figure(args.core.read_text(), CORE_FIGURE)
        scaled = scaled_minutes(test_seconds, core_seconds)
    except OSError as error:
        print(f"scaled CPU failed: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except CpuError as error:
        print(f"scaled CPU failed: {error}", file=sys.stderr)
        return 1
    print(f"make test CPU: {test_seconds:.0f} s ({test_seconds / 60:.1f} CPU-min, user and system of the test recipe)")
    print(f"core bench CPU at tt: {core_seconds:.1f} s ({core_seconds / 60:.2f} CPU-min of ngspice, {args.core})")
    print(f"make test scaled CPU: {scaled:.1f} CPU-min ({test_seconds / 60:.1f} x {REFERENCE_CORE_MINUTES} / {core_seconds / 60:.2f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
