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

vdda vdda_source 0 {{vdd}}
rdda {analog_node} vdda 1
vddd vddd_source 0 {{vddd}}
rddd vddd_source vddd 1
vcm vcm_source 0 1.0
rcm vcm_source vcm 100
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 0.75
rrefn vrefn_source vrefn 100
vclk clk_source 0 pulse(0 {{vddd}} 10n 0.1n 0.1n 3.025n 6.25n)
rclk clk_source clk 50
vreset rst_n 0 pwl(0 0 5n 0 5.1n {{vddd}})
ibias 0 ibias 10u
rbias ibias 0 1meg

xcolumn in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ clk rst_n vcm vrefp vrefn ibias code0 code1 code2 code3 code4 code5 valid vdda vddd 0 luzsum_column
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cvalid valid 0 5f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.1n {stop:.2f}n
{lets}
wrdata wave.txt {written}
.endc
.end
"""

PROBES = {"sum": "xcolumn.sum", "track": "xcolumn.track", "phi1": "xcolumn.phi1", "phi2": "xcolumn.phi2", "d5": "xcolumn.d5"}


def run(folder, title, header, netlist, stimulus, signals, stop_ns, ripple=False):
    """Write and run one column transient in folder; its waveform of signals is folder/wave.txt."""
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
        analog_node="vdda_ripple" if ripple else "vdda_source", saved=saved, stop=stop_ns, lets=lets,
        written=" ".join(signals)))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return folder / "wave.txt"
