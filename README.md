luzsum
======

luzsum is a 16-row charge-domain multiply-accumulate column with a 6-bit SAR readout, in SKY130 (sky130A, `sky130_fd_pr` devices), for an edge inference accelerator. Each row samples an input from 0.5 to 1.5 V on a 100 fF MIM capacitor when its 1-bit weight is set, and the weighted capacitors share their charge with a 2 pF summing capacitor reset to 1.0 V. A five-transistor buffer drives a 6-bit binary CDAC, and a StrongARM comparator with SystemVerilog SAR logic converts the summing node to a code, one result every 100 ns from a 160 MHz clock.

```
 in[i] --1k--+                          vcm   vrefp  vrefn
 w[i] -------|---------------+           |      |      |
             v               v           v      v      v
 +------------------ mac_core ---------------+  sum  +--------+ buffered +------+ top, replica +------------+
 | 16 rows: LVT charge switch (phi1 & w),    |------>| buffer |--------->| cdac |------------->| comparator |--dec--+
 | Cu to vss, LVT transfer switch (phi2 & w),|       +--------+          +------+              +------------+       |
 | half-size dummies; Csum = 20 Cu;          |              ^ ibias         ^ track, d[5:0]     ^ clock, en         |
 | coarse and fine reset to vcm              |                              |                   |                   |
 +-------------------------------------------+                              |                   |                   |
        ^ phi1 phi2 rstc rstf (and complements)                             |                   |                   v
 +-----------------+   win1 win2 rstw                                       |                   |
 | phase_generator |<------------------------------------- sar_logic (SystemVerilog) <----------+---------------- dec
 +-----------------+ --clock-->                              code[5:0], valid
        ^ clk (160 MHz)
```

Results
-------

The table is the worst value of each locked row in `make test` run in a clean clone on 2026-12-20 (`signoff run signoff/luzsum.toml`). Every figure comes from the schematic (the SPICE netlists of spice/), since no block is drawn yet. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, res and cap high) and ff_hot (1.98 V, 100 C, res and cap low). The buffer row runs at -20 C and 100 C of each corner, and the offset row is mean and three sigma over 30 fixed-seed mismatch samples at tt.

<!-- results: written by make summary from each configuration's spec/values.csv -->
| Row | About | Limit | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|---|
| mac_error | MAC error at the summing node, share of full scale, 10 MS/s | at most 1.0 | 0.3234 | % | ff_hot | schematic |
| mac_error_tt | MAC error at the summing node, typical corner alone | at most 1.0 | 0.1382 | % | tt | schematic |
| code_error | output code against ideal, directed set of 16 vectors | at most 2.0 | 1.62 | LSB | ss_cold | schematic |
| code_error_tt | output code against ideal, typical corner alone | at most 2.0 | 0.9444 | LSB | tt | schematic |
| offset | untrimmed offset plus and minus three sigma | at least -2.0 at most 2.0 | 0.949 | LSB | tt, 3sigma of 30 samples | schematic |
| supply_ripple | code shift with 50 mV, 10 MHz square wave on the analog supply through 1 ohm | at most 1.0 | 0.75 | LSB | ss_cold | schematic |
| power | power from both supplies at 10 MS/s | at most 0.8 | 0.3693 | mW | tt | schematic |
| power_low (stretch) | power from both supplies at 10 MS/s | at most 0.5 | 0.3693 | mW | tt | schematic |
| buffer_phase_margin | buffer phase margin in unity feedback, loaded by the CDAC | at least 60.0 | 72.08 | deg | ff_hot temp=-20 | schematic |
| model_agreement | real-number model code against transistors, directed set | at most 1.0 | not measured | LSB |  |  |
| mac_error_fine (stretch) | MAC error at the summing node, extracted core | at most 0.25 | 0.1382 | % | tt | schematic |
| logic_bench | self-checking SAR logic bench around the model, every run | at most 0 | not measured |  |  |  |
| logic_reset | outputs left unknown after reset in Icarus | at most 0 | not measured |  |  |  |
| logic_setup_slack | worst setup slack, slow and fast Liberty corners, 5% derate | at least 0.0 | not measured | ns |  |  |
| logic_hold_slack | worst hold slack, slow and fast Liberty corners, 5% derate | at least 0.0 | not measured | ns |  |  |
| logic_routing | violations left after detailed routing | at most 0 | not measured |  |  |  |
<!-- end of results -->

Rows that are not met, and parts not built yet, are listed in signoff/pending.

The block benches have no row of their own. These figures are from `make blocks` on 2026-12-20, schematic:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge switch resistance, worst over 0.5 to 1.5 V (kOhm) | 4.5 | 11.5 | 1.4 |
| transfer switch resistance, worst over 0.5 to 1.5 V (kOhm) | 9.4 | 24.1 | 4.3 |
| comparator offset with the replica, no mismatch (mV) | -0.02 | -0.02 | -0.02 |
| comparator decision time at 2 mV (ns) | 1.11 | 1.49 | 0.92 |
| comparator kickback difference between its inputs (mV) | 8.8 | 6.1 | 11.9 |
| phase generator dead time (ns) | 2.07 | 3.13 | 1.56 |
| phi1 width (ns) | 22.9 | 21.8 | 23.4 |

Switch sizes
------------

The transfer switch sets the error more strongly than the charge switch, because its channel charge is taken from the summing node while it is closed and lands there when it opens. It is kept at 0.84 um (NMOS and PMOS, L = 0.15 and 0.35 um), the least that meets 35 kOhm at ss_cold and still takes a half-size dummy. The charge switch is 1.5 um: its injection at the end of phi1 spreads each row voltage and cancels the transfer switch's loss of gain. The sweep at tt (`make sweep` on 2026-12-20, schematic, doc/sweep.csv) gives these worst MAC errors over five directed frames:

![MAC error against switch width](doc/plots/sweep.png)

| Charge switch (um) | Transfer switch (um) | MAC error (% of full scale) |
|---|---|---|
| 0.84 | 0.84 | 0.82 |
| 1.1 | 0.84 | 0.59 |
| 1.5 | 0.84 | 0.14 |
| 2.2 | 0.84 | 1.03 |
| 1.5 | 1.68 | 0.86 |
| 1.5 | 3.36 | 2.11 |

Use
---

`make` builds the logic and the stimulus, simulates the whole column at tt on the directed set and prints each frame's code against the ideal one. `make test` is what CI runs: it builds everything from source, runs pytest, runs `signoff run` on every configuration in signoff/, prints signoff/pending and the time it took.

| Target | What it does |
|---|---|
| `make` | column bench at tt, codes against ideal |
| `make test` | build, pytest, `signoff run` on every configuration, pending list |
| `make blocks` | block benches at every corner: switch resistance from 0.5 to 1.5 V, comparator offset and kickback with the replica, phase widths and dead time |
| `make sweep` | MAC error against each switch width at tt, written to doc/sweep.csv and doc/plots/sweep.png (needs matplotlib) |
| `make ripple-phases` | code shift against the phase of the supply square wave, written to doc/ripple_phases/ (one file a corner) |

`make test` in a clean clone with an empty HOME took 2398 s (40 minutes, 186 CPU-minutes) on 8 cores on 2026-12-20. The three ripple transients (37 frames each) and the 30 offset samples take most of it.

The project needs ngspice 45 (with its Icarus bridge, ivlng), Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with its flow scripts, Magic, netgen, KLayout, Python 3 with numpy and pytest, the sky130A PDK in `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Where things are
----------------

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: mac_core, phase_generator, buffer, cdac, comparator; column.sp (luzsum_column); sar_logic_cosim.sp (logic in Icarus) |
| rtl/ | sar_logic.sv |
| bench/ | ngspice testbenches; sar_logic_cosim.sv wraps the logic for d_cosim |
| luzsum/ | Python measurement code run by the benches, and the command benches |
| flow/ | Yosys script that maps the logic to sky130_fd_sc_hd for the power bench |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table, design notes, sweep record and plots |

Ports
-----

| Port | Kind | Level | Notes |
|---|---|---|---|
| in0..in15 | analog in | 0.5 to 1.5 V | settled by the start of cycle 0, held until cycle 9 |
| w0..w15 | digital in | vddd | stable from cycle 0 until the sample instant |
| clk | digital in | vddd, 160 MHz | the only clock |
| rst_n | digital in | vddd | asynchronous, active low; the first frame after release is discarded |
| vcm | reference | 1.0 V | reset level of the summing node, CDAC top plate and replica |
| vrefp, vrefn | reference | 1.25 V, 0.75 V | CDAC references |
| ibias | bias | 10 uA into the pin | buffer tail reference |
| code[5:0], valid | digital out | vddd | code of the previous frame, loaded at the frame boundary |
| vdda, vddd, vss | supplies | 1.62 to 1.98 V, 0 V | vddd feeds the SAR logic alone |
