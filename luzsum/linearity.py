"""Linearity of the real-number model over a seeded random vector set, with each corner's parameters."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import directed, model, transfer

ROWS = directed.ROWS
UNITS = transfer.SUM_UNITS
HISTOGRAM_EDGES = np.arange(-2.0, 2.01, 0.25)
MIDDLE_CODE = 2 ** (transfer.BITS - 1)


class LinearityError(ValueError):
    """Too few frames, or a run whose parameters or codes cannot be used."""


# VECTORS
def random_vectors(count, seed):
    """Frames whose ideal summing node is spread evenly over the column's range.

    Each frame draws its ideal level, then as many weights as that level needs at least, their
    rows, and inputs spread about the mean that gives the level. Unweighted rows get any input."""
    generator = np.random.default_rng(seed)
    low = (UNITS * transfer.VCM + ROWS * transfer.INPUT_LOW) / (UNITS + ROWS)
    high = (UNITS * transfer.VCM + ROWS * transfer.INPUT_HIGH) / (UNITS + ROWS)
    swing = transfer.INPUT_HIGH - transfer.VCM
    vectors = []
    for frame in range(count):
        level = generator.uniform(low, high)
        distance = abs(level - transfer.VCM)
        least = min(ROWS, max(1, math.ceil(UNITS * distance / (swing - distance) - 1e-9)))
        weighted = generator.integers(least, ROWS + 1)
        rows = generator.choice(ROWS, weighted, replace=False)
        mean = ((UNITS + weighted) * level - UNITS * transfer.VCM) / weighted
        room = min(mean - transfer.INPUT_LOW, transfer.INPUT_HIGH - mean)
        spread = generator.uniform(-1.0, 1.0, weighted)
        spread -= spread.mean()
        largest = np.abs(spread).max()
        if largest > 0:
            spread *= room * generator.uniform(0.0, 1.0) / largest
        inputs = generator.uniform(transfer.INPUT_LOW, transfer.INPUT_HIGH, ROWS)
        inputs[rows] = np.clip(mean + spread, transfer.INPUT_LOW, transfer.INPUT_HIGH)
        weights = [0] * ROWS
        for row in rows:
            weights[row] = 1
        vectors.append((f"random{frame}", weights, [float(volts) for volts in inputs]))
    return vectors


def ideal_codes(vectors, unit_farads, sum_farads):
    return np.array([transfer.analog_code(transfer.ideal_sum(weights, inputs, unit_farads, sum_farads))
                     for _, weights, inputs in vectors])


# FIGURES
def transitions(x, codes):
    """{k: equivalent transition from code k-1 to k, in LSB of the ideal analog code}.

    The inputs' ideal codes are known, so the share of frames below code k places the transition
    at that quantile of x. Only transitions with whole codes of data on both sides are given."""
    x, codes = np.asarray(x, float), np.asarray(codes)
    if len(x) != len(codes) or len(x) < 1000:
        raise LinearityError(f"{len(x)} frames and {len(codes)} codes; at least 1000 of each are needed")
    first, last = math.ceil(x.min()) + 1, math.floor(x.max()) - 1
    if last <= first:
        raise LinearityError("the frames span fewer than three codes")
    ordered = np.sort(x)
    found = {}
    for code in range(first, last + 1):
        share = np.count_nonzero(codes < code) / len(codes)
        found[code] = float(np.quantile(ordered, share))
    return found


def inl_dnl(found):
    """({k: INL}, {k: DNL}) in LSB: INL of transition k against k, DNL of code k between transitions k and k+1."""
    inl = {code: level - code for code, level in found.items()}
    dnl = {code: found[code + 1] - found[code] - 1 for code in found if code + 1 in found}
    return inl, dnl


def sndr_db(x, codes):
    """Ideal MAC power over error power: the ideal analog code about mid-scale against the output
    code's bin centre minus the ideal analog code."""
    x, codes = np.asarray(x, float), np.asarray(codes, float)
    signal = np.mean((x - MIDDLE_CODE) ** 2)
    error = np.mean((codes + 0.5 - x) ** 2)
    if error <= 0 or signal <= 0:
        raise LinearityError("signal or error power is zero")
    return 10 * math.log10(signal / error)


def figures(x, codes):
    x, codes = np.asarray(x, float), np.asarray(codes)
    error = codes + 0.5 - x
    inl, dnl = inl_dnl(transitions(x, codes))
    histogram, _ = np.histogram(error, HISTOGRAM_EDGES)
    return {
        "frames": len(x), "worst_error": float(np.abs(error).max()), "rms_error": float(np.sqrt(np.mean(error ** 2))),
        "inl": inl, "dnl": dnl, "sndr": sndr_db(x, codes), "ideal_sndr": sndr_db(x, np.floor(x)),
        "histogram": histogram, "outside": len(error) - int(histogram.sum()),
    }


# RUNS
def parameter_file(runs, corner):
    return Path(runs) / corner / "spec" / "model_fit" / corner / "model_parameters.txt"


def run_facts(runs, corner):
    """(model_code_error_lsb, CPU seconds) printed in the model_fit run's log."""
    log = Path(runs) / corner / "spec" / "model_fit" / corner / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise LinearityError(f"cannot read {log}: {error.strerror}") from None
    error = re.search(r"^model_code_error_lsb = (\S+)$", text, re.MULTILINE)
    cpu = re.search(r"^CPU of ngspice, Icarus and vvp at \S+: (\S+) s$", text, re.MULTILINE)
    if not error or not cpu:
        raise LinearityError(f"{log} lacks the code error or the CPU line")
    return float(error[1]), float(cpu[1])


def corner_figures(runs, corner, vectors, folder):
    path = parameter_file(runs, corner)
    parameters = model.read_parameters(path)
    program = model.compile_model(Path(folder) / "column_model.vvp")
    results = model.run(program, path, vectors, folder, name=f"linearity_{corner}")
    x = ideal_codes(vectors, parameters["cu"], parameters["csum"])
    return figures(x, [code for code, _, _ in results])


# RECORD
def record(found, runs, seed, plot_name):
    corners = list(found)
    first = found[corners[0]]
    lines = [
        "# Linearity of the real-number model", "",
        f"Written by `make linearity` (python3 -m luzsum.linearity); do not edit. Every figure below comes from the "
        f"real-number model (model/column_model.sv converted by rtl/sar_logic.sv in Icarus), not from transistors. "
        f"Each corner's parameters were characterised by `signoff sim signoff/luzsum.toml model_fit --corner CORNER "
        f"--out {runs}/CORNER` on the extracted core, and the model then converted {first['frames']:,} random frames "
        f"(seed {seed}) at that corner.", "",
        "Each frame draws its ideal summing-node level evenly over the column's range (0.778 to 1.222 V, ideal "
        "codes 3.6 to 60.4), as many weights as that level needs at least and up to all 16, and inputs spread "
        "about the mean that gives the level. The ideal analog code x and the code error `code + 0.5 - x` are "
        "those of luzsum/transfer.py, with the kit's capacitances at the corner.", "",
        "INL and DNL are taken from the transitions. Since every frame's x is known, the share of frames below "
        "code k places transition k at the same quantile of x (the code-density method with a known input). "
        "INL is the transition's distance from k, and DNL the width of code k less one LSB, both in LSB. The "
        "model's CDAC is an exact binary divider, so its DNL holds only the analog path's gain and bend, and a "
        "steady slope of the INL is a gain error. The "
        "compute SNDR is the ideal MAC power over the error power, with the MAC taken as x less mid-scale (32) "
        "and the error as the code error; an ideal 6-bit quantiser on the same frames is shown beside it.", "",
        "| Figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    rows = [
        ("model_fit run", lambda f: f"{runs}/{f['corner']}"),
        ("model_code_error on the directed set (LSB)", lambda f: f"{f['directed_error']:.2f}"),
        ("model_fit CPU of ngspice, Icarus and vvp, from its log (s)", lambda f: f"{f['cpu']:.0f}"),
        ("frames", lambda f: f"{f['frames']:,}"),
        ("worst code error (LSB)", lambda f: f"{f['worst_error']:.2f}"),
        ("rms code error (LSB)", lambda f: f"{f['rms_error']:.3f}"),
        ("INL, least to greatest (LSB)", lambda f: f"{min(f['inl'].values()):+.2f} to {max(f['inl'].values()):+.2f}"),
        ("DNL, least to greatest (LSB)", lambda f: f"{min(f['dnl'].values()):+.2f} to {max(f['dnl'].values()):+.2f}"),
        ("transitions measured", lambda f: f"{min(f['inl'])} to {max(f['inl'])}"),
        ("compute SNDR (dB)", lambda f: f"{f['sndr']:.2f}"),
        ("ideal quantiser SNDR, same frames (dB)", lambda f: f"{f['ideal_sndr']:.2f}"),
    ]
    for label, show in rows:
        lines.append(f"| {label} | " + " | ".join(show(found[corner]) for corner in corners) + " |")
    lines += ["", "Code error histogram (model, frames in each bin of `code + 0.5 - x`):", "",
              "| Bin (LSB) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for index in range(len(HISTOGRAM_EDGES) - 1):
        low, high = HISTOGRAM_EDGES[index], HISTOGRAM_EDGES[index + 1]
        lines.append(f"| {low:+.2f} to {high:+.2f} | "
                     + " | ".join(f"{found[corner]['histogram'][index]:,}" for corner in corners) + " |")
    lines.append("| outside | " + " | ".join(f"{found[corner]['outside']:,}" for corner in corners) + " |")
    lines += ["", f"![INL and DNL of the model](plots/{plot_name})", ""]
    return "\n".join(lines)


def plot(found, path):
    """INL and DNL against the code, one line a corner; needs matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for corner, each in found.items():
        upper.plot(list(each["inl"]), list(each["inl"].values()), label=corner, linewidth=1)
        lower.plot(list(each["dnl"]), list(each["dnl"].values()), label=corner, linewidth=1)
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=8, ncol=3)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title("Real-number model, make linearity", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def plot_transfer(found, path):
    """Code against the ideal analog code from the measured transitions, one line a corner; needs matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, each in found.items():
        codes = sorted(each["inl"])
        edges = [code + each["inl"][code] for code in codes]
        axis.step(edges, codes, where="post", label=corner, linewidth=1)
    ideal = sorted(next(iter(found.values()))["inl"])
    axis.step(ideal, ideal, where="post", color="black", linestyle=":", linewidth=1, label="ideal")
    axis.set_xlabel("ideal analog code x (LSB)")
    axis.set_ylabel("output code")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("Real-number model, make linearity", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="linearity of the real-number model at each corner's parameters")
    parser.add_argument("--runs", type=Path, default=Path("build/linearity"))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--frames", type=int, default=100_000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--record", type=Path, default=Path("doc/linearity.md"))
    parser.add_argument("--plot", type=Path, default=Path("doc/plots/linearity.png"))
    parser.add_argument("--transfer-plot", type=Path, default=Path("doc/plots/transfer.png"))
    args = parser.parse_args(argv)
    if args.frames < 100_000:
        print("the linearity record takes at least 100,000 frames", file=sys.stderr)
        return 1
    vectors = random_vectors(args.frames, args.seed)
    found = {}
    try:
        for corner in args.corners:
            each = corner_figures(args.runs, corner, vectors, args.runs / corner)
            each["corner"] = corner
            each["directed_error"], each["cpu"] = run_facts(args.runs, corner)
            found[corner] = each
            print(f"{corner}: worst code error {each['worst_error']:.3f} LSB, INL {min(each['inl'].values()):+.3f} to "
                  f"{max(each['inl'].values()):+.3f}, DNL {min(each['dnl'].values()):+.3f} to {max(each['dnl'].values()):+.3f}, "
                  f"SNDR {each['sndr']:.2f} dB (ideal quantiser {each['ideal_sndr']:.2f} dB)")
        plot(found, args.plot)
        plot_transfer(found, args.transfer_plot)
    except (OSError, ValueError, RuntimeError, ImportError) as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        return 1
    args.record.write_text(record(found, args.runs, args.seed, args.plot.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
