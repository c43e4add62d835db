"""Command benches of the real-number model: its parameters characterised at the corner, the model
on the directed set, and with --column the transistor column beside it."""

import argparse
import os
import resource
import sys
import threading
from pathlib import Path

from . import characterise, column, deck, directed, model, transfer, waves

PARAMETER_FILE = "model_parameters.txt"
# Stop a few cycles past the last frame's code, so a later first frame still has its code read.
COLUMN_TAIL_NS = 4 * characterise.CYCLE_NS

# LAST TRIAL
# The column's top plate and replica are read as the characterisation reads them, 0.1 ns before
# the clock edge of the frame's last decision starts.
TOP, REPLICA = "xcolumn.top", "xcolumn.replica"
COLUMN_SIGNALS = [*column.SIGNALS, TOP, REPLICA]
LAST_DECISION_CYCLE = 15

# Parameters as printed: name, factor from SI, unit.
SHOWN = {
    "cu": (1e15, "ff"), "csum": (1e15, "ff"), "cx": (1e15, "ff"), "cp": (1e15, "ff"),
    "ron_c": (1e-3, "kohm"), "ron_t": (1e-3, "kohm"), "t1": (1e9, "ns"), "t2": (1e9, "ns"),
    "q0": (1e15, "fc"), "q1": (1e15, "fc_per_v"), "qt0": (1e15, "fc"), "qt1": (1e15, "fc_per_v"),
    **{f"buffer_level{index}": (1.0, "v") for index in range(model.LEVELS)},
    **{f"buffer_error{index}": (1e3, "mv") for index in range(model.LEVELS)},
    "alpha": (1.0, ""), "g": (1.0, ""), "vreturn": (1.0, "v"), "pedestal": (1e3, "mv"), "vcmp": (1e3, "mv"),
}


def run_column(folder, header, netlist, vectors, outcome):
    """The transistor column over the vectors, one transient; its waveform or its failure goes into outcome."""
    try:
        stop = directed.frame_start_ns(len(vectors)) + COLUMN_TAIL_NS
        # Largest step 0.5 ns, as in the column bench.
        path = deck.run(folder, "luzsum column beside the real-number model", header, netlist,
                        directed.stimulus(vectors), COLUMN_SIGNALS, stop, step_ns=0.5)
        outcome["wave"] = waves.read(path, COLUMN_SIGNALS)
    except (RuntimeError, OSError, waves.WaveformError) as error:
        outcome["error"] = error


def last_trial_read_ns(frame):
    edge = directed.frame_start_ns(frame) - directed.CLOCK_EDGE_NS / 2 + LAST_DECISION_CYCLE * characterise.CYCLE_NS
    return edge - characterise.READ_BEFORE_EDGE_NS


def column_differences(wave, frames):
    """Top plate less replica of the column in each frame's last trial."""
    time = wave["time"]
    difference = wave[TOP] - wave[REPLICA]
    reads = [last_trial_read_ns(frame) * 1e-9 for frame in range(frames)]
    if reads[-1] > time[-1]:
        raise waves.WaveformError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the last trial of frame {frames - 1}")
    return [float(waves.at(time, difference, when)) for when in reads]


def report(vectors, results, errors, unit, summing, column_records=None, levels=None, discard=1):
    title = "frame  vector                        ideal x  model sum (V)  model code  model error (LSB)"
    if column_records:
        title += "  column sum (V)  column code  difference  model level  column level (LSB)"
    lines = [title]
    for frame, ((name, weights, inputs), (code, volts, *_), error) in enumerate(zip(vectors, results, errors)):
        ideal = transfer.analog_code(transfer.ideal_sum(weights, inputs, unit, summing))
        line = f"{frame:5d}  {name:28s}  {ideal:7.2f}  {volts:13.5f}  {code:10d}  {error:16.2f}"
        if column_records:
            other = column_records[frame]
            ours, theirs = levels[frame]
            line += f"  {other['sum']:14.5f}  {other['code']:11d}  {code - other['code']:+10d}  {ours:11.3f}  {theirs:12.3f}"
        lines.append(line + ("  discarded" if frame < discard else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the blocks, run the real-number model and compare it")
    parser.add_argument("--column", action="store_true", help="also run the transistor column and compare codes")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/model")))
    parser.add_argument("--vectors", type=Path, default=Path("tests/cases/directed.csv"))
    parser.add_argument("--netlist", type=Path, default=Path("spice/mac_core.sp"), help="drawn capacitor sizes")
    parser.add_argument("--cap-corner", default=os.environ.get("SIGNOFF_CAP", "typ"))
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    if not header or not netlist:
        print("the model bench runs as a signoff command bench, which gives it a model header and a netlist", file=sys.stderr)
        return 1
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    outcome = {}
    try:
        vectors = directed.read(args.vectors)
        unit, summing = column.capacitances(args.netlist.read_text(), args.cap_corner)
        program = model.compile_model(folder / "column_model.vvp")
        transistors = None
        if args.column:
            transistors = threading.Thread(target=run_column, args=(folder / "column", header, netlist, vectors, outcome))
            transistors.start()
        try:
            parameters, _ = characterise.characterise(folder / "characterisation", header, netlist, unit, summing,
                                                      workers=1 if args.column else 2)
        finally:
            if transistors:
                transistors.join()
        path = folder / PARAMETER_FILE
        runs = os.path.relpath(folder / "characterisation")
        model.write_parameters(path, parameters, f"Written by python3 -m luzsum.model_bench at corner {corner} from the "
                                                 f"characterisation runs in {runs}; do not edit.")
        results = model.run(program, path, vectors, folder, residuals=True)
        codes = [code for code, *_ in results]
        errors = model.code_errors(codes, vectors, unit, summing)
        worst_error, worst_frame = model.worst(errors)
        column_records = levels = None
        if args.column:
            if "error" in outcome:
                raise outcome["error"]
            column_records = column.measure(outcome["wave"], vectors, unit, summing)
            column_codes = [record["code"] for record in column_records]
            difference, difference_frame = model.mismatch(codes, column_codes)
            column_error = column.figures(column_records)["code_error_lsb"]
            model_levels = [model.converter_level(code, residual, parameters) for code, _, _, residual in results]
            column_levels = [model.converter_level(code, residual, parameters)
                             for code, residual in zip(column_codes, column_differences(outcome["wave"], len(vectors)))]
            levels = list(zip(model_levels, column_levels))
            residual, residual_frame = model.level_mismatch(model_levels, column_levels)
    except (OSError, ValueError, RuntimeError, waves.WaveformError, column.PhaseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(report(vectors, results, errors, unit, summing, column_records, levels))
    print(f"worst model code error in frame {worst_frame} ({vectors[worst_frame][0]})")
    if args.column:
        print(f"worst code difference in frame {difference_frame} ({vectors[difference_frame][0]})")
        print(f"code_mismatch_lsb = {difference:.6g}")
        print(f"worst difference of the levels seen by the converter in frame {residual_frame} ({vectors[residual_frame][0]})")
        print(f"residual_mismatch_lsb = {residual:.6g}")
        print(f"column_code_error_lsb = {column_error:.6g}")
    print(f"model_code_error_lsb = {worst_error:.6g}")
    for name, (factor, unit_name) in SHOWN.items():
        print(f"{name}{'_' + unit_name if unit_name else ''} = {parameters[name] * factor:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU of ngspice, Icarus and vvp at {corner}: {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
