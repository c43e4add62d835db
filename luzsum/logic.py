"""SAR logic bench around the column model and reset test, both in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl/sar_logic.sv"
BENCH = ROOT / "bench/sar_logic_bench.sv"
RESET = ROOT / "bench/sar_logic_reset.sv"
MODEL = ROOT / "model"
SEED = 1
FRAMES = 200
RESET_PHASES = 10


class LogicRunError(Exception):
    """A build or a run failed, or its output lacks a line that it must print."""


def model_sources(folder):
    sources = sorted(Path(folder).glob("*.sv"))
    if not sources:
        raise LogicRunError(f"no SystemVerilog source of column_model in {folder}")
    return sources


def build(folder, top, sources):
    """Compile sources with top as the root into folder/top.vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top, *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise LogicRunError(f"iverilog failed for {top}:\n{(done.stdout + done.stderr).strip()}")
    return target


def simulate(folder, program, plusargs):
    """Output of vvp on program; fails on a non-zero exit."""
    command = ["vvp", "-n", str(program), *(f"+{name}={value}" for name, value in plusargs.items())]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{Path(program).stem}.log").write_text(" ".join(command) + "\n" + output)
    if done.returncode != 0:
        raise LogicRunError(f"vvp {Path(program).name} exited with {done.returncode}:\n{output.strip()}")
    return output


def count(output, name):
    """The whole number printed once as 'name = N'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", output)
    if len(found) != 1:
        raise LogicRunError(f"the output has {len(found)} lines '{name} = ...', one expected")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicRunError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def expect_count(output, name, expected):
    value = count(output, name)
    if value != expected:
        raise LogicRunError(f"{name} is {value}, {expected} expected; the bench stopped early")


def reported(output, prefix):
    return [line for line in output.splitlines() if line.startswith(prefix)]


def run_bench(folder, model, seed=SEED, frames=FRAMES, parameters=None, logic=LOGIC):
    """(failures, lines to print) of the self-checking bench."""
    program = build(folder, "sar_logic_bench", [logic, *model, BENCH])
    plusargs = {"seed": seed, "frames": frames}
    if parameters:
        plusargs["parameters"] = Path(parameters).resolve()
    output = simulate(folder, program, plusargs)
    expect_count(output, "frames_checked", frames)
    failures = count(output, "failures")
    lines = reported(output, "FAIL")
    if len(lines) != failures:
        raise LogicRunError(f"failures = {failures}, but the bench printed {len(lines)} failure lines")
    return failures, lines + reported(output, "worst distance")


def run_reset(folder, seed=SEED, logic=LOGIC):
    """(unknown outputs, their lines) of the reset test."""
    program = build(folder, "sar_logic_reset_bench", [logic, RESET])
    output = simulate(folder, program, {"seed": seed})
    expect_count(output, "phases_checked", RESET_PHASES)
    unknown = count(output, "unknown_outputs")
    lines = reported(output, "UNKNOWN")
    if len(lines) != unknown:
        raise LogicRunError(f"unknown_outputs = {unknown}, but the test printed {len(lines)} lines")
    return unknown, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the SAR logic bench around the column model and the reset test")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    parser.add_argument("--logic", type=Path, default=LOGIC, help="RTL of sar_logic")
    parser.add_argument("--model", type=Path, nargs="+", help="sources of column_model (default: model/*.sv)")
    parser.add_argument("--parameters", type=Path, help="file for the model's load_parameters")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--frames", type=int, default=FRAMES)
    args = parser.parse_args(argv)
    try:
        model = args.model or model_sources(MODEL)
        missing = [str(path) for path in [args.logic, *model] if not Path(path).is_file()]
        if missing:
            raise LogicRunError(f"source not found: {', '.join(missing)}")
        if args.parameters and not args.parameters.is_file():
            raise LogicRunError(f"model parameters not found: {args.parameters}")
        failures, bench_lines = run_bench(args.folder, model, args.seed, args.frames, args.parameters, args.logic)
        unknown, unknown_lines = run_reset(args.folder, args.seed, args.logic)
    except (LogicRunError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for line in bench_lines + unknown_lines:
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Icarus CPU: {used.ru_utime + used.ru_stime:.1f} s; {args.frames} random frames, seed {args.seed}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
