"""Decks of the whole column for the command benches, which run ngspice themselves."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BODY = """{title}
.include {header}
.include {netlist}
.include {root}/spice/column.sp
.include sar_logic_cosim.sp
.include stimulus.sp

.include {root}/bench/column_fixture.sp
{supply}
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:g}n {stop:.2f}n
{lets}
wrdata wave.txt {written}
.endc
.end
"""

PROBES = {"sum": "xcolumn.sum", "track": "xcolumn.track", "phi1": "xcolumn.phi1", "phi2": "xcolumn.phi2", "d5": "xcolumn.d5"}


def run(folder, title, header, netlist, stimulus, signals, stop_ns, ripple=False, step_ns=0.1):
    """Write and run one column transient in folder; its waveform of signals is folder/wave.txt.

    step_ns is also ngspice's largest time step, so a larger one lets quiet stretches run in fewer points.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.sp").write_text(stimulus)
    link = folder / "sar_logic.vvp"
    link.unlink(missing_ok=True)
    # ngspice lowers the case of a path in sim_args, so the model is reached by a link in the run folder.
    link.symlink_to(ROOT / "build/sar_logic.vvp")
    cosim = (ROOT / "spice/sar_logic_cosim.sp").read_text().replace("$ROOT/build/sar_logic.vvp", "./sar_logic.vvp")
    (folder / "sar_logic_cosim.sp").write_text(cosim)
    saved = " ".join(PROBES.get(name, name) for name in signals)
    lets = "\n".join(f"let {name} = v({PROBES[name]})" for name in signals if name in PROBES)
    (folder / "run.sp").write_text(BODY.format(
        title=title, header=Path(header).resolve(), netlist=Path(netlist).resolve(), root=ROOT,
        supply="vdda vdda_source 0 {vdd}" if ripple else "vdda vdda_supply 0 {vdd}", saved=saved, step=step_ns, stop=stop_ns, lets=lets,
        written=" ".join(signals)))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return folder / "wave.txt"
