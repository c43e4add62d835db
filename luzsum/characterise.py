"""Characterisation of the column's blocks for the real-number model, one short ngspice process a deck."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import column, core, directed, model, search, transfer, waves

BENCH = Path(__file__).resolve().parents[1] / "bench"
ROWS = directed.ROWS
CYCLE_NS = directed.CYCLE_NS
# The column's logic outputs follow the clock edge by about 0.95 ns (d_cosim's delay in and out).
LOGIC_DELAY_NS = 0.95
LOGIC_EDGE_NS = 0.1

# FRAMES
# Every weight set, with inputs that put the ideal summing node at the three levels of the
# buffer's closed-loop error: 0.78, 1.0 and 1.22 V.
BUFFER_LEVELS = (0.78, 1.0, 1.22)
BEFORE_OPENING_NS = 0.3     # row node read this long before phi1 falls
# The gain unit's return level (the buffer's mirror node) is read just before the first and the
# last decision edge of every frame whose conversion ends within the run.
RETURN_CYCLES = (10, 15)

# SWITCHES
SWITCH_LEVELS = (0.5, 1.5, 0.05)

# COMPARATOR SEARCH
# The buffered input is stepped against vcm with the MSB trial set, so the CDAC sits at vcm.
# The search runs on a 1/4 mV grid from 0 outward to 16 mV. Its slope is alpha (1 + g/64),
# and bit 4's trial beside the MSB at the buffered input's first step gives alpha alone. The
# LSB's step was used first, but 0.05 LSB of its settling left at the read instant (drawn
# CDAC) moved g by 4 units, so alpha is read from a step sixteen times larger.
MSB_TRIAL = 32
ALPHA_TRIAL = 48
ALPHA_STEP_LSB = ALPHA_TRIAL - MSB_TRIAL
GAIN_UNITS_SPAN = 8.0
SEARCH_FIRST_MV = 1.0
SEARCH_SPAN_MV = 16.0
SEARCH_WIDTH_MV = 0.25
DECISION_EDGE_NS = 2 * CYCLE_NS      # clock edge of the MSB decision
READ_BEFORE_EDGE_NS = 0.1
DECISION_READ_NS = 3.0


class CharacterisationError(RuntimeError):
    """A characterisation run failed or gave a result that cannot be used."""


def run(folder, name, text):
    """Write folder/name.sp and run it; fails on a non-zero exit or an error in the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise CharacterisationError(f"ngspice failed on {folder / name}.sp; see {name}.log")
    return folder


def row_node(netlist_text, instance, row):
    """Name of a row capacitor's node: flattened by the extraction, hierarchical in the schematic."""
    if re.search(rf"(?m)^\.subckt\s+mac_row\b", netlist_text):
        return f"{instance}.xrow{row}.x"
    if re.search(rf"\bxrow{row}_x\b", netlist_text):
        return f"{instance}.xrow{row}_x"
    raise CharacterisationError(f"the netlist has no node for row {row}")


def supplies(bias=True):
    """Supply and references through the bench impedances, with the buffer's bias current if asked."""
    text = """* SUPPLY AND REFERENCES
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 1
vcm vcm_source 0 1.0
rcm vcm_source vcm 100
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 0.75
rrefn vrefn_source vrefn 100
vlow low 0 0
"""
    if bias:
        text += "ibias 0 ibias 10u\nrbias ibias 0 1meg\n"
    return text


def ports(prefix):
    return " ".join(f"{prefix}{row}" for row in range(ROWS))


def header_lines(title, header, netlist):
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n\n"


# SWITCHES
def switches_deck(header, netlist, node):
    """Row 0 of the core with both switches closed, in the switches bench's row drive."""
    low, high, step = SWITCH_LEVELS
    others = "\n".join(f"vin{row} in{row} vcm 0" for row in range(1, ROWS))
    inputs = " ".join(["drive"] + [f"in{row}" for row in range(1, ROWS)])
    weights = " ".join(["vdda"] + ["0"] * (ROWS - 1))
    return header_lines("luzsum model characterisation, row switch resistance", header, netlist) + f"""
.include {BENCH / 'row_drive.sp'}

* ROW 0 CLOSED
vcm vcm 0 1.0
{others}
xcore {inputs} {weights} vdda vdda 0 vdda 0 vdda vcm sum vdda 0 mac_core

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(in) v({node}) v(sum) i(vsense)
dc vlevel {low} {high} {step}
let level = v(sum)
let charge_ohms = (v(in) - v({node})) / i(vsense)
let transfer_ohms = (v({node}) - v(sum)) / i(vsense)
wrdata switches.txt level charge_ohms transfer_ohms
.endc
.end
"""


def read_table(path, names):
    """Columns of a wrdata file by name, the scale first; fails unless every name is there and finite."""
    try:
        return waves.columns(path, names)
    except waves.WaveformError as error:
        raise CharacterisationError(str(error)) from None


def switch_resistance(table):
    """(charge, transfer) resistance in ohms, each the worst over the levels."""
    charge, transfer_ohms = table["charge_ohms"], table["transfer_ohms"]
    if min(charge.min(), transfer_ohms.min()) <= 0:
        raise CharacterisationError("a switch resistance is not positive, so the drive or the sense is reversed")
    return float(charge.max()), float(transfer_ohms.max())


# CAPACITANCE
def capacitance_deck(header, netlist, nodes):
    """The core probed at 1 MHz with the core bench's load and probes: the summing node with every
    switch open, then every input with the charge switches closed and open. Sources are altered
    between the AC runs, so the netlist is expanded once."""
    inputs = "\n".join(f"rin{row} in{row} vcm_source 1k" for row in range(ROWS))
    weights = " ".join(["weights"] * ROWS)
    sum_nodes = " ".join(f"v({node})" for node in nodes)
    input_nodes = " ".join(f"v(in{row})" for row in range(ROWS))
    to_inputs = "\n".join(f"alter iin{row} acmag=1" for row in range(ROWS))
    return header_lines("luzsum model characterisation, summing-node and row-node capacitance", header, netlist) + supplies(bias=False) + f"""
* CORE
{inputs}
vweights weights 0 0
vphi1 phi1 0 0
xcore {ports('in')} {weights} phi1 0 0 vdda 0 vdda vcm sum vdda 0 mac_core

.param probe=1
.include {BENCH / 'core_load.sp'}

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(sum) {sum_nodes} {input_nodes} v(vdda_source)
op
let supply = v(vdda_source)
set level = "$&supply"
ac lin 1 1meg 1meg
wrdata core_sum.txt v(sum) {sum_nodes}
alter isum acmag=0
alter rprobe 1e12
{to_inputs}
alter vweights dc=$level
alter vphi1 dc=$level
ac lin 1 1meg 1meg
wrdata core_on.txt {input_nodes}
alter vphi1 dc=0
ac lin 1 1meg 1meg
wrdata core_off.txt {input_nodes}
.endc
.end
"""


# FRAMES
def frame_vectors(levels=BUFFER_LEVELS):
    """Every weight set, each input at the level that puts the ideal summing node at each level."""
    vectors = []
    for level in levels:
        volts = ((transfer.SUM_UNITS + ROWS) * level - transfer.SUM_UNITS * transfer.VCM) / ROWS
        vectors.append((f"all_weights_{level:.2f}", [1] * ROWS, [volts] * ROWS))
    return vectors


def window(frames, cycles, high_outside=False):
    """PWL of a logic window high during the cycles [first, last) of every frame (low there if high_outside)."""
    low, high = ("{vddd}", "0") if high_outside else ("0", "{vddd}")
    points = [(0.0, low)]
    for frame in range(frames):
        for cycle, level_from, level_to in ((cycles[0], low, high), (cycles[1], high, low)):
            edge = directed.frame_start_ns(frame) + cycle * CYCLE_NS + LOGIC_DELAY_NS
            points += [(edge, level_from), (edge + LOGIC_EDGE_NS, level_to)]
    return "pwl(" + " ".join(f"{time:.4f}n {level}" for time, level in points) + ")"


def frames_deck(header, netlist, vectors, nodes):
    """The column without its comparator's decisions: windows of the logic's timing into the
    phase generator, core, buffer and tracking CDAC, with the comparator idle on the top plate."""
    frames = len(vectors)
    stop = directed.frame_start_ns(frames - 1) + 9 * CYCLE_NS + 2.0
    saved = " ".join(f"v({node})" for node in nodes)
    rows = "\n".join(f"let row{row} = v({node})" for row, node in enumerate(nodes))
    return header_lines("luzsum model characterisation, frames through the core, buffer and CDAC", header, netlist) + supplies() + f"""
* CLOCK AND LOGIC WINDOWS
vclk clk_source 0 pulse(0 {{vddd}} {{clock_start}} {{clock_edge}} {{clock_edge}} 3.025n 6.25n)
rclk clk_source clk 50
vwin1 win1 0 {window(frames, (0, 4))}
vwin2 win2 0 {window(frames, (4, 8))}
vtrack track 0 {window(frames, (1, 9))}
vrstw rstw 0 {window(frames, (3, 9), high_outside=True)}

* INPUTS AND WEIGHTS
{directed.stimulus(vectors)}
* COLUMN WITHOUT ITS LOGIC
xphase clk win1 win2 rstw clock phi1 phi2 rstc rstcb rstf rstfb vdda 0 phase_generator
xcore {ports('in')} {ports('w')} phi1 phi2 rstc rstcb rstf rstfb vcm sum vdda 0 mac_core
xbuffer sum buffered buffered ibias vdda 0 mirror buffer
xcdac buffered vcm vrefp vrefn track low low low low low low top replica vdda 0 mirror cdac
xcomparator top replica clock low dec vdda 0 comparator
cdec dec 0 5f

.control
set num_threads=1
set norefvalue
option klu
set wr_singlescale
set wr_vecnames
save sum buffered mirror phi1 phi2 track {saved}
tran 0.1n {stop:.2f}n
{rows}
wrdata frames.txt sum buffered mirror phi1 phi2 track {' '.join(f'row{row}' for row in range(ROWS))}
.endc
.end
"""


FRAME_SIGNALS = ["sum", "buffered", "mirror", "phi1", "phi2", "track", *[f"row{row}" for row in range(ROWS)]]


def measure_frames(wave, vectors):
    """One record a frame: each row before and after the charge switch opens, the summing node
    and the buffer output at the sample instant, the phase widths, and the buffer's mirror node
    at the decision edges of every frame but the last, whose conversion the run does not hold."""
    time = wave["time"]
    samples = waves.edges(time, wave["track"], rising=False)
    if len(samples) != len(vectors):
        raise CharacterisationError(f"{len(samples)} sample instants for {len(vectors)} frames")
    records = []
    for frame, (name, weights, inputs) in enumerate(vectors):
        sample = samples[frame]
        phi1, phi2, dead = column.frame_timing(wave, sample)
        opening = [fall for _, fall in waves.pulses(time, wave["phi1"]) if fall < sample][-1]
        before = opening - BEFORE_OPENING_NS * 1e-9
        after = opening + dead / 2
        records.append({
            "name": name, "weights": weights, "inputs": inputs,
            "before": [waves.at(time, wave[f"row{row}"], before) for row in range(ROWS)],
            "after": [waves.at(time, wave[f"row{row}"], after) for row in range(ROWS)],
            "sum": waves.at(time, wave["sum"], sample), "buffered": waves.at(time, wave["buffered"], sample),
            "t1": phi1, "t2": phi2, "dead": dead,
            "returns": [] if frame == len(vectors) - 1 else
                       [waves.at(time, wave["mirror"], (directed.frame_start_ns(frame) + cycle * CYCLE_NS - READ_BEFORE_EDGE_NS) * 1e-9)
                        for cycle in RETURN_CYCLES],
        })
    return records


def return_level(records):
    """Mean level of the gain unit's return over the decisions read; fails where none was read."""
    reads = [level for record in records for level in record["returns"]]
    if not reads:
        raise CharacterisationError("no frame's decisions lie within the run, so the return level was not read")
    return sum(reads) / len(reads)


def fit_line(x, y):
    """(offset, slope) of the least-squares line; fails on fewer than two distinct x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(set(np.round(x, 9))) < 2:
        raise CharacterisationError("a line needs at least two distinct levels")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


def injection(records, unit_farads):
    """(q0, q1) of the charge switch, referred to Cu as the model divides by it: the row step
    when phi1 opens, times Cu, against the row's input."""
    levels, charges = [], []
    for record in records:
        for row in range(ROWS):
            if record["weights"][row]:
                levels.append(record["inputs"][row])
                charges.append((record["after"][row] - record["before"][row]) * unit_farads)
    return fit_line(levels, charges)


def buffer_error(records):
    """[(summing-node level, buffer output minus summing node)] at the sample instants, by level."""
    return sorted((record["sum"], record["buffered"] - record["sum"]) for record in records)


# COMPARATOR
def column_case(trial=MSB_TRIAL):
    """The comparator bench's column case with the CDAC at the trial code, MSB_TRIAL as the bench has it
    or ALPHA_TRIAL with d4 on the MSB's drive as well."""
    path = BENCH / "comparator_column.sp"
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.split()[:1] == ["xcdac"]]
    if len(lines) != 1:
        raise CharacterisationError(f"{path} must hold one xcdac line, not {len(lines)}")
    fields = lines[0].split()
    if fields[6:12] != ["low"] * 5 + ["msb"]:
        raise CharacterisationError(f"{path} no longer sets the MSB trial alone: {lines[0]}")
    if trial == ALPHA_TRIAL:
        fields[10] = "msb"
    elif trial != MSB_TRIAL:
        raise CharacterisationError(f"trial code {trial} is not one the search runs")
    return text.replace(lines[0], " ".join(fields))


def comparator_deck(header, netlist, offset_mv, trial=MSB_TRIAL):
    """The comparator bench's column case at the trial code, the buffered input offset_mv above vcm,
    up to the first decision."""
    edge = DECISION_EDGE_NS
    stop = edge + DECISION_READ_NS
    track_fall = edge - CYCLE_NS + LOGIC_DELAY_NS
    msb_rise = edge - CYCLE_NS / 2 + LOGIC_DELAY_NS
    return header_lines("luzsum model characterisation, comparator in the column", header, netlist) + f"""
* CLOCK, TRACK, MSB AND ENABLE
* Track, the MSB trial and enable follow the clock edges by the logic's delay, as in the column.
vreference reference 0 1.0
vclock clocksource 0 pulse(0 {{vdd}} {CYCLE_NS}n 0.1n 0.1n 3.025n {CYCLE_NS}n)
vtrack tracksource 0 pwl(0 {{vdd}} {track_fall:.4f}n {{vdd}} {track_fall + LOGIC_EDGE_NS:.4f}n 0)
venable enablesource 0 pwl(0 0 {msb_rise:.4f}n 0 {msb_rise + LOGIC_EDGE_NS:.4f}n {{vdd}})
.param msb_delay={msb_rise:.4f}n msb_width={stop:.4f}n msb_period={2 * stop:.4f}n

* From {BENCH / 'comparator_column.sp'} at trial code {trial}
{column_case(trial)}

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save top replica dec_column vdda_column
alter vcolumnsearch dc={offset_mv / 1000:.7f}
tran 5p {stop:.4f}n 0 20p
let difference = v(top) - v(replica)
let decision = v(dec_column)
let supply = v(vdda_column)
wrdata comparator.txt difference decision supply
.endc
.end
"""


def comparator_step(wave):
    """(top minus replica just before the decision edge, whether dec is high at the end)."""
    time = wave["time"]
    before = (DECISION_EDGE_NS - READ_BEFORE_EDGE_NS) * 1e-9
    difference = waves.at(time, wave["difference"], before)
    final, supply = float(wave["decision"][-1]), float(wave["supply"][-1])
    if abs(final - supply / 2) < 0.4 * supply:
        raise CharacterisationError(f"dec reads {final:.3f} V at the end of the decision, between its levels")
    return difference, final > supply / 2


def comparator_fit(steps, bracket):
    """(slope, pedestal, vcmp) from the search's steps {offset_mv: (difference, dec)} and its final bracket.

    top - replica = slope (vcm - buffered) + pedestal with the MSB trial set; vcmp is the difference at
    which dec turns, the mean of the differences read at the two ends of the bracket."""
    if len(steps) < 2:
        raise CharacterisationError("the comparator search took fewer than two steps")
    offsets = sorted(steps)
    intercept, slope = fit_line([value / 1000 for value in offsets], [steps[value][0] for value in offsets])
    if not 0.5 < -slope < 1.5:
        raise CharacterisationError(f"top-plate gain {-slope:.3f} from the buffered input is not a CDAC's")
    low, high = bracket
    if low not in steps or high not in steps:
        raise CharacterisationError("the bracket's ends were not both run")
    if not steps[low][1] or steps[high][1]:
        raise CharacterisationError("dec is not high below the bracket and low above it")
    vcmp = (steps[low][0] + steps[high][0]) / 2
    return -slope, intercept, vcmp


def gain_units(slope, msb_difference, trial_difference):
    """(alpha, g): alpha from bit 4's step at one buffered level, and g from the buffered input's
    slope alpha (1 + g/64)."""
    alpha = (trial_difference - msb_difference) / (ALPHA_STEP_LSB * transfer.LSB)
    if not 0.5 < alpha < 1.0:
        raise CharacterisationError(f"top-plate gain {alpha:.3f} from bit 4's trial is not a CDAC's attenuation")
    g = model.UNITS * (slope / alpha - 1)
    if abs(g) > GAIN_UNITS_SPAN:
        raise CharacterisationError(f"gain unit of {g:.2f} units lies beyond {GAIN_UNITS_SPAN:g}")
    return alpha, g


def search_comparator(simulate, log=print):
    """(alpha, g, pedestal, vcmp): the search of the buffered offset at which the MSB decision turns, and
    bit 4's trial at the first step's offset; simulate(offset_mv, trial) gives (top minus replica, dec high)
    of one step."""
    steps = {}

    def step(offset_mv):
        key = round(offset_mv, 6)
        steps[key] = simulate(key, MSB_TRIAL)
        log(f"comparator at {key:+.4f} mV: top - replica {steps[key][0] * 1e3:+.4f} mV, dec {'high' if steps[key][1] else 'low'}")
        return not steps[key][1]

    try:
        low, high = search.turn(step, 0.0, SEARCH_FIRST_MV, SEARCH_SPAN_MV, SEARCH_WIDTH_MV)
    except search.BracketError as error:
        raise CharacterisationError(f"comparator search: {error}") from None
    slope, pedestal, vcmp = comparator_fit(steps, (round(low, 6), round(high, 6)))
    trial_difference, _ = simulate(0.0, ALPHA_TRIAL)
    log(f"comparator at +0.0000 mV, trial {ALPHA_TRIAL}: top - replica {trial_difference * 1e3:+.4f} mV")
    alpha, g = gain_units(slope, steps[0.0][0], trial_difference)
    return alpha, g, pedestal, vcmp


def simulate_comparator(folder, header, netlist, offset_mv, trial=MSB_TRIAL):
    place = folder / (f"comparator_{offset_mv:+.4f}mV" + ("" if trial == MSB_TRIAL else f"_trial{trial}"))
    run(place, "comparator", comparator_deck(header, netlist, offset_mv, trial))
    return comparator_step(read_table(place / "comparator.txt", ["time", "difference", "decision", "supply"]))


# WHOLE CHARACTERISATION
def characterise(folder, header, netlist, unit_farads, sum_farads, workers=2, log=print):
    """Every model parameter at the corner of header, in SI units, from the runs in folder,
    with at most workers ngspice processes at once."""
    netlist_text = Path(netlist).read_text()
    frame_nodes = [row_node(netlist_text, "xcore", row) for row in range(ROWS)]
    vectors = frame_vectors()

    def frames():
        run(folder / "frames", "frames", frames_deck(header, netlist, vectors, frame_nodes))
        wave = waves.read(folder / "frames" / "frames.txt", FRAME_SIGNALS)
        return measure_frames(wave, vectors)

    def others():
        run(folder / "switches", "switches", switches_deck(header, netlist, row_node(netlist_text, "xcore", 0)))
        resistance = switch_resistance(read_table(folder / "switches" / "switches.txt", ["level", "charge_ohms", "transfer_ohms"]))
        run(folder / "capacitance", "capacitance", capacitance_deck(header, netlist, frame_nodes))
        probes = [core.read_phasors(folder / "capacitance" / name, count)
                  for name, count in (("core_sum.txt", ROWS + 1), ("core_on.txt", ROWS), ("core_off.txt", ROWS))]
        cp, cx, _ = core.capacitances(*probes, unit_farads, sum_farads)
        comparator = search_comparator(
            lambda offset_mv, trial: simulate_comparator(folder / "comparator", header, netlist, offset_mv, trial), log)
        return resistance, cp, cx, comparator

    # The frames deck takes as long as the rest together, so with two workers it runs beside them.
    if workers >= 2:
        with ThreadPoolExecutor(1) as pool:
            frames_job = pool.submit(frames)
            (ron_c, ron_t), cp, cx, (alpha, g, pedestal, vcmp) = others()
            records = frames_job.result()
    else:
        records = frames()
        (ron_c, ron_t), cp, cx, (alpha, g, pedestal, vcmp) = others()

    cx_mean = sum(cx) / len(cx)
    q0, q1 = injection(records, unit_farads)
    levels = buffer_error(records)
    parameters = {
        "cu": unit_farads, "csum": sum_farads, "cx": cx_mean, "cp": cp,
        "ron_c": ron_c, "ron_t": ron_t,
        "t1": min(record["t1"] for record in records), "t2": min(record["t2"] for record in records),
        "q0": q0, "q1": q1,
    }
    parameters |= {f"buffer_level{index}": level for index, (level, _) in enumerate(levels)}
    parameters |= {f"buffer_error{index}": error for index, (_, error) in enumerate(levels)}
    parameters |= {"alpha": alpha, "g": g, "vreturn": return_level(records), "pedestal": pedestal, "vcmp": vcmp}
    qt0, qt1 = transfer_charge(records, parameters)
    parameters |= {"qt0": qt0, "qt1": qt1}
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise CharacterisationError(f"parameter {name} is not finite")
    return parameters, records


def transfer_charge(records, parameters):
    """(qt0, qt1) of each closed transfer switch: the charge that the measured summing node lacks
    against charge conservation of the rows as they stood after phi1, after settling."""
    levels, charges = [], []
    for record in records:
        weights = record["weights"]
        count = sum(weights)
        if not count:
            continue
        settled = model.transfer_phase(record["after"], weights, parameters | {"qt0": 0.0, "qt1": 0.0})[0]
        total = parameters["csum"] + parameters["cp"] + count * (parameters["cu"] + parameters["cx"])
        # Each switch's charge lowers the node by qt / total, so the shortfall gives qt at the measured level.
        levels.append(record["sum"])
        charges.append((settled - record["sum"]) * total / count)
    return fit_line(levels, charges)
