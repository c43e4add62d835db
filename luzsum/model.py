"""The column's real-number model: its parameter file, its equations in Python, and its runs in Icarus."""

import math
import re
import subprocess
from pathlib import Path

from . import directed, transfer

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/sar_logic.sv", ROOT / "model/column_model.sv", ROOT / "model/column_bench.sv"]
TOP = "column_bench"

ROWS = directed.ROWS
UNITS = 2**transfer.BITS    # CDAC units beside the gain unit
SOURCE_OHMS = 1e3
LEVELS = 3
PARAMETERS = (
    "cu", "csum", "cx", "cp", "ron_c", "ron_t", "t1", "t2", "q0", "q1", "qt0", "qt1",
    *[f"buffer_level{index}" for index in range(LEVELS)], *[f"buffer_error{index}" for index in range(LEVELS)],
    "alpha", "g", "vreturn", "pedestal", "vcmp",
)
POSITIVE = ("cu", "csum", "cx", "cp", "ron_c", "ron_t", "t1", "t2", "alpha")


class ParameterError(ValueError):
    """A parameter file that is missing, garbled, incomplete or out of range."""


class ModelError(RuntimeError):
    """The model's compilation or run failed, or its output is incomplete."""


# PARAMETER FILE
def write_parameters(path, parameters, note):
    check_parameters(parameters)
    lines = [f"# {line}" for line in note.splitlines()]
    lines += [f"{name} {parameters[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameter file: each name once, as name and value, '#' starting a comment line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{path}:{number}: expected a name and a value")
        name, value = fields
        if name not in PARAMETERS:
            raise ParameterError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise ParameterError(f"{path}:{number}: {name} is given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {value!r} is not a number") from None
    check_parameters(parameters)
    return parameters


def check_parameters(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise ParameterError(f"{name} is not finite")
    negative = [name for name in POSITIVE if parameters[name] <= 0]
    if negative:
        raise ParameterError(f"must be positive: {', '.join(negative)}")
    levels = [parameters[f"buffer_level{index}"] for index in range(LEVELS)]
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise ParameterError("buffer levels must rise")
    if 1 + parameters["g"] / UNITS <= 0:
        raise ParameterError(f"gain unit g = {parameters['g']:g} leaves no conversion gain")


# EQUATIONS
# These mirror model/column_model.sv line for line; the characterisation fits through them.
def charge_phase(vx, inputs, weights, p):
    """Row voltages at the end of phi1: settling through the source and charge switch, then injection."""
    tau = (SOURCE_OHMS + p["ron_c"]) * p["cu"]
    settled = []
    for volts, vin, weight in zip(vx, inputs, weights):
        if weight:
            volts = vin + (volts - vin) * math.exp(-p["t1"] / tau)
            volts += (p["q0"] + p["q1"] * vin) / p["cu"]
        settled.append(volts)
    return settled


def transfer_phase(vx, weights, p, vcm=transfer.VCM):
    """(summing node, row voltages) at the end of phi2.

    The settled value is charge conservation with the parasitics and the transfer switches'
    channel charge qt = qt0 + qt1 V. Rows share their charge with the summing node through
    Ron_t: their mean difference to it decays with the series capacitance, their spread with
    the row capacitance alone."""
    count = sum(1 for weight in weights if weight)
    if not count:
        return vcm, list(vx)
    row = p["cu"] + p["cx"]
    node = p["csum"] + p["cp"]
    total = node + count * row
    charge = node * vcm + row * sum(volts for volts, weight in zip(vx, weights) if weight)
    settled = (charge - count * p["qt0"]) / (total + count * p["qt1"])
    mean = sum(volts for volts, weight in zip(vx, weights) if weight) / count
    common = (mean - vcm) * math.exp(-p["t2"] / (p["ron_t"] * row * node / total))
    spread = math.exp(-p["t2"] / (p["ron_t"] * row))
    volts = settled - count * row / total * common
    rows = [volts + common + (each - mean) * spread if weight else each for each, weight in zip(vx, weights)]
    return volts, rows


def buffer_error(volts, p):
    """Follower error at the summing-node level, linear between the measured levels and beyond them."""
    levels = [p[f"buffer_level{index}"] for index in range(LEVELS)]
    errors = [p[f"buffer_error{index}"] for index in range(LEVELS)]
    segment = 0 if volts < levels[1] else 1
    share = (volts - levels[segment]) / (levels[segment + 1] - levels[segment])
    return errors[segment] + share * (errors[segment + 1] - errors[segment])


def trial_volts(code):
    return transfer.VREFN + code * (transfer.VREFP - transfer.VREFN) / 2**transfer.BITS


def top_minus_replica(code, buffered, p):
    """Top plate less replica for a trial code. The 64 units and the gain unit of g units sample the
    buffer output, and the gain unit returns to vreturn (the buffer's mirror node) for the conversion."""
    sampled = transfer.VCM + (1 + p["g"] / UNITS) * (buffered - transfer.VCM) - p["g"] / UNITS * (p["vreturn"] - transfer.VCM)
    return p["alpha"] * (trial_volts(code) - sampled) + p["pedestal"]


def decide(code, buffered, p):
    """Comparator output for a trial code: top plate above replica by more than its offset."""
    return top_minus_replica(code, buffered, p) > p["vcmp"]


def convert(buffered, p):
    code = 0
    for bit in reversed(range(transfer.BITS)):
        trial = code | 1 << bit
        if not decide(trial, buffered, p):
            code = trial
    return code


def last_trial(code):
    """The trial code of the last decision that ended at code: its upper bits and the LSB set."""
    return code | 1


def frames(vectors, p, vcm=transfer.VCM):
    """[(code, summing node, buffer output, top minus replica in the last trial)] of each vector in turn,
    the rows remembered between frames."""
    vx = [vcm] * ROWS
    found = []
    for _, weights, inputs in vectors:
        vx = charge_phase(vx, inputs, weights, p)
        volts, vx = transfer_phase(vx, weights, p, vcm)
        buffered = volts + buffer_error(volts, p)
        code = convert(buffered, p)
        found.append((code, volts, buffered, top_minus_replica(last_trial(code), buffered, p)))
    return found


def converter_level(code, difference, p):
    """Input level seen by the converter in LSB: the last trial's code less its residual, top minus
    replica less vcmp, over alpha. It places the input between codes, so it can be compared
    whichever code each side ended at."""
    return last_trial(code) - (difference - p["vcmp"]) / (p["alpha"] * transfer.LSB)


# ICARUS
def compile_model(output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", TOP, *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return output


def write_vectors(path, vectors):
    """One frame a line: the weights as 16 bits, row 0 first, then the 16 inputs in volts."""
    lines = ["".join(str(weight) for weight in weights) + " " + " ".join(f"{volts:.7f}" for volts in inputs)
             for _, weights, inputs in vectors]
    Path(path).write_text("\n".join(lines) + "\n")


FRAME_LINE = re.compile(r"^frame (\d+) code (\d+) valid ([01]) sum (\S+) buffered (\S+) residual (\S+)$", re.MULTILINE)


def parse_frames(text, count):
    """[(code, summing node, buffer output, top minus replica in the last trial)] from the bench's output;
    fails unless every frame is there, valid."""
    found = FRAME_LINE.findall(text)
    if [int(frame) for frame, *_ in found] != list(range(count)):
        raise ModelError(f"the model printed {len(found)} frames of {count}, or out of order")
    records = []
    for frame, code, valid, volts, buffered, residual in found:
        if valid != "1":
            raise ModelError(f"frame {frame}: valid is low when its code is read")
        try:
            records.append((int(code), float(volts), float(buffered), float(residual)))
        except ValueError:
            raise ModelError(f"frame {frame}: a value is not a number") from None
    return records


def run(program, parameters_path, vectors, folder, name="model", residuals=False):
    """Run the compiled bench over vectors in folder; [(code, summing node, buffer output)] a frame, with
    top minus replica in the last trial as a fourth value if residuals is set."""
    folder = Path(folder)
    vectors_path = folder / f"{name}_vectors.txt"
    write_vectors(vectors_path, vectors)
    done = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters_path}", f"+vectors={vectors_path}",
                           f"+frames={len(vectors)}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"vvp failed; see {folder / name}.log")
    found = parse_frames(done.stdout, len(vectors))
    return found if residuals else [record[:3] for record in found]


# FIGURES
def code_errors(codes, vectors, unit_farads, sum_farads):
    if len(codes) != len(vectors):
        raise ValueError(f"{len(codes)} codes for {len(vectors)} vectors")
    return [transfer.code_error(code, transfer.ideal_sum(weights, inputs, unit_farads, sum_farads))
            for code, (_, weights, inputs) in zip(codes, vectors)]


def worst(values, discard=1):
    """(largest value, its frame) after the discarded frames."""
    kept = list(values)[discard:]
    if not kept:
        raise ValueError("no frame is left after the discarded ones")
    frame = max(range(len(kept)), key=lambda index: kept[index])
    return kept[frame], frame + discard


def mismatch(model_codes, column_codes, discard=1):
    """(worst |model code - column code|, its frame) after the discarded frames."""
    if len(model_codes) != len(column_codes):
        raise ValueError(f"{len(model_codes)} model codes against {len(column_codes)} column codes")
    return worst([abs(ours - theirs) for ours, theirs in zip(model_codes, column_codes)], discard)


def level_mismatch(model_levels, column_levels, discard=1):
    """(worst |model level - column level| in LSB, its frame) after the discarded frames."""
    if len(model_levels) != len(column_levels):
        raise ValueError(f"{len(model_levels)} model levels against {len(column_levels)} column levels")
    return worst([abs(ours - theirs) for ours, theirs in zip(model_levels, column_levels)], discard)
