luzsum datasheet
================

luzsum is one column of an analog compute-in-memory array for edge inference, in SKY130 (sky130A). It forms the dot product of 16 analog inputs with 16 one-bit weights as charge on a shared summing node and converts the result to a 6-bit code, one result every 100 ns from a 160 MHz clock.

Each row whose weight is set samples its input on a 100 fF MIM capacitor during phi1, and during phi2 the sampled rows share their charge with a 2 pF summing capacitor reset to 1.0 V. The summing node therefore settles at the charge-weighted mean of the reset level and the weighted inputs. A unity-gain five-transistor buffer copies the summing node onto a 6-bit binary CDAC, which samples it at the end of phi2. A gain unit of 0.8 CDAC units samples the buffer with the array and returns to the buffer's mirror node for the conversion, which cancels the follower's loss of swing and its offset over the corners. A StrongARM comparator and the SAR logic then take six decisions, one per clock cycle, and the code appears on the outputs at the next frame boundary.

Block diagram
-------------

```
  in0..in15 (1 kOhm sources)   w0..w15
        |                         |
  +-----v-------------------------v-----+  sum   +--------+  buffered  +------+  top, replica  +------------+
  | mac_core: 16 rows, Cu = 100 fF,     |------->| buffer |----------->| cdac |--------------->| comparator |
  | Csum = 20 Cu, resets to vcm (drawn) |        +--------+            +------+                +-----+------+
  +-----^-------------------------------+                                  ^ track, d[5:0]            | dec
        | phi1, phi2, resets                                               |                          v
  +-----+-----------+   win1, win2, rstw                           +------+------------------------------+
  | phase_generator |<-----------------------------------------------| sar_logic (synchronised reset)      |
  +-----^-----------+                                              +------+------------------------------+
        | clk 160 MHz                                                     | code[5:0], valid
```

Pins
----

| Pin | Direction | Level | Function |
|---|---|---|---|
| in0 to in15 | analog input | 0.5 to 1.5 V | row inputs, settled from the start of the frame until the end of phi1 |
| w0 to w15 | digital input | vddd | row weights, stable from the start of the frame until the sample instant |
| clk | digital input | vddd, 160 MHz | the only clock, 16 cycles a frame |
| rst_n | digital input | vddd | asserted low asynchronously, released through a two-flop synchroniser |
| vcm | reference | 1.0 V | reset level of the summing node, CDAC top plate and replica |
| vrefp, vrefn | reference | 1.25 V, 0.75 V | CDAC references, 7.8125 mV a code |
| ibias | bias | 10 uA into the pin | buffer tail current |
| code0 to code5 | digital output | vddd | code of the previous frame |
| valid | digital output | vddd | set once a whole conversion has passed since reset |
| vdda | supply | 1.62 to 1.98 V | array gating, phase generator, buffer, CDAC, comparator |
| vddd | supply | 1.62 to 1.98 V | SAR logic |
| vss | ground | 0 V | substrate and both supplies' return |

Operating conditions
--------------------

| Condition | Range |
|---|---|
| analog and logic supply | 1.62 to 1.98 V |
| temperature | -20 to 100 C |
| clock | 160 MHz, 10 MS/s results |
| input range | 0.5 to 1.5 V |

The rows set for every corner are held in CI at three corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 100 C, resistors and capacitors low). The typical-corner rows are power, power_low, model_agreement, mac_error_tt, code_error_tt and mac_error_fine. The offset row is held at tt alone in CI, and its record at ss_cold and ff_hot (doc/mismatch.md) predates the drawn readout. The ideal result is the charge-conservation voltage of the drawn capacitors at the corner, `V = (Csum vcm + sum w_i Cu V_i) / (Csum + sum w_i Cu)`, and the ideal code counts from vrefn in steps of 7.8125 mV. Code error is measured from the bin centre, so a perfect converter reads 0.5 LSB.

Specification
-------------

The table holds the worst value of each row over its corners, as `signoff run` measured it in `make test` (`bash .ci/run` in a clean clone on 2026-12-21, commit bd2b265). Source says what each bench simulates: in every column bench each analog block is the netlist extracted by Magic from its drawn layout.

<!-- results: written by make summary from each configuration's spec/values.csv -->
| Row | About | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|---|
| mac_error | MAC error at the summing node, share of full scale, 10 MS/s | at most 1.0 | 0.4796 | % | ff_hot | extracted core and readout |
| mac_error_tt | MAC error at the summing node, typical corner alone | at most 1.0 | 0.2528 | % | tt | extracted core and readout |
| code_error | output code against ideal, directed set of 16 vectors | at most 2.0 | 1.056 | LSB | tt | extracted core and readout |
| code_error_tt | output code against ideal, typical corner alone | at most 2.0 | 1.056 | LSB | tt | extracted core and readout |
| offset | untrimmed offset plus and minus three sigma | at least -2.0 at most 2.0 | 1.086 | LSB | tt, 3sigma of 30 samples | extracted core and readout |
| supply_ripple | code shift with 50 mV, 10 MHz square wave on the analog supply through 1 ohm | at most 1.0 | 0.8125 | LSB | ss_cold | extracted core and readout |
| power | power from both supplies at 10 MS/s | at most 0.8 | 0.5441 | mW | tt | extracted core and readout, logic as kit cells |
| power_low (stretch) | power from both supplies at 10 MS/s | at most 0.5 | 0.5441 | mW | tt | extracted core and readout, logic as kit cells |
| buffer_phase_margin | buffer phase margin in unity feedback, loaded by the CDAC | at least 60.0 | 69.86 | deg | ff_hot temp=-20 | extracted buffer and CDAC |
| model_agreement | real-number model code against transistors, directed set | at most 1.0 | 1 | LSB | tt | model against extracted core and readout |
| mac_error_fine (stretch) | MAC error at the summing node, extracted core | at most 0.25 | 0.2528 | % | tt | extracted core and readout |
| logic_bench | self-checking SAR logic bench around the model, every run | at most 0 | 0 |  | tt | RTL in Icarus |
| logic_reset | outputs left unknown after reset in Icarus | at most 0 | 0 |  | tt | RTL in Icarus |
| logic_setup_slack | worst setup slack, slow and fast Liberty corners, 5% derate | at least 0.0 | 0.084 | ns | tt | routed logic, OpenROAD |
| logic_hold_slack | worst hold slack, slow and fast Liberty corners, 5% derate | at least 0.0 | 0.16 | ns | tt | routed logic, OpenROAD |
| logic_routing | violations left after detailed routing | at most 0 | 0 |  | tt | routed logic, OpenROAD |
| all_weights_mac_error | MAC error with all 16 weights set, where injection on the rows adds up (review case S1) | at most 1.0 | 0.3464 | % | ff_hot | extracted core and readout |
| code_error_margin (stretch) | output code against ideal on the directed set, with room for mismatch and extraction inside the 2 LSB limit | at most 1.0 | 1.056 | LSB | tt | extracted core and readout |
| model_code_error | the model's code error on the directed set with each corner's parameters | at most 2.0 | 0.62 | LSB | ss_cold | model, parameters from extracted core and readout |
| core_mac_error | MAC error at the summing node of the drawn and extracted core alone, share of full scale, 10 MS/s | at most 1.0 | 0.4577 | % | ff_hot | extracted core and buffer |
| buffer_alone_phase_margin | buffer phase margin in unity feedback, loaded by the CDAC in its tracking state | at least 60.0 | 68.36 | deg | ff_hot temp=-20 | extracted buffer, CDAC load schematic |
| cdac_settling | largest trial step settled to 0.15 LSB at the top plate, the share of the clock low half that the logic timing gives the CDAC | at most 1.5 | 1.363 | ns | ss_cold | extracted CDAC, comparator load schematic |
| comparator_decision | decision valid after the clock edge for a 2 mV input with each input on 600 fF, the budget that the logic timing gives dec | at most 2.0 | 1.856 | ns | ss_cold | extracted comparator |
| phase_dead_time | shorter dead time between phi1 and phi2, loaded by mac_core | at least 1.0 | 1.543 | ns | ff_hot | extracted phase generator, core load as devices |
<!-- end of results -->

Two caveats apply to the table:

- power and power_low take the logic as the kit's schematic cell netlists (sky130_fd_sc_hd.spice). Those carry no junction areas and no wiring, so the logic's share of the power is understated, and the total with it.
- The MAC error rows are the worst over the frames that their bench runs, which are the 16 vectors of tests/cases/directed.csv in the column bench and the first ten of them in the core bench. They are not a bound over every input pattern.

Area
----

Every analog block is drawn, and the table gives each drawing's bounding box from its GDS (layout/BLOCK.py, built by make) beside the device footprint of its schematic (gate and contacted diffusion with their margins, MIM plate and spacing). The core carries the fan-out of 16 leads with their shields and matching plates, and the CDAC its two arrays with dummy rings and a switch row on each side, so their drawn area is many times their footprint. The logic is not included. Its routed area is in the flow's report.

<!-- area: written by make summary (python3 -m luzsum.area) from the layouts and spice/ -->
| Block | Drawn (um) | Area (um2) | Device footprint (um2) | Area over footprint |
|---|---|---|---|---|
| mac_core | 240.25 x 158.50 | 38,080 | 3,034 | 12.6 |
| phase_generator | 48.98 x 60.10 | 2,944 | 321 | 9.2 |
| buffer | 42.51 x 29.51 | 1,254 | 711 | 1.8 |
| cdac | 346.23 x 101.90 | 35,281 | 5,120 | 6.9 |
| comparator | 58.31 x 31.96 | 1,864 | 293 | 6.4 |
| all blocks | | 79,422 | 9,479 | |
<!-- end of area -->

Records
-------

These runs are too long for CI. Each is a make target, and each record names its runs.

| Record | Target | Source |
|---|---|---|
| doc/mismatch.md | `make mismatch` | column offset over 30 samples at ss_cold and ff_hot on the extracted core, buffer offset over 30 samples at tt on the schematic; the last rerun left the comparator's samples out |
| doc/crossed_corners.md | `make crossed` | each block's shortest bench at seven crossings of process, supply, temperature and passives |
| doc/ripple_phases/ | `make ripple-phases`, `make ripple-edges` | disturbance against the phase of the supply square wave, and the two worst edges bisected |
| doc/sweep/ | `make sweep` | MAC error against switch width with the extracted parasitics lumped into the schematic |
| doc/linearity.md | `make linearity` | the real-number model over 100,000 random frames at every corner |
| doc/attempts.md | | targets still missed after three attempts |

Mismatch at the outer corners (30 samples each, extracted core, 2026-12-21, gain unit returned to the buffer's mirror node, doc/mismatch.md): column offset -0.65 to +0.94 LSB at ss_cold and -0.56 to +0.91 LSB at ff_hot (mean minus and plus three sigma), against 2 LSB, where it was -0.37 to +1.37 and -1.53 to +0.30 LSB before. Buffer offset -2.35 to +5.13 mV at tt (schematic, same record). The comparator's pair offset over 30 samples at tt, -2.68 to +2.42 mV (schematic, 2026-12-20), was not rerun with the gain unit, because each of its samples took about 12 CPU-minutes on a loaded machine. No sample failed. Every record in this paragraph predates the drawn readout. The drawn comparator has a 2.5 um tail and shorter latch devices, which its area estimate puts at about 0.85 mV of input-referred sigma against 0.6 mV before, and its samples were not rerun.

At the crossed corners (`make crossed`) no block stopped working. The charge switch reads 28.0 kOhm at ss_rc_low against the plan's 20 kOhm, the buffer's loop gain misses the plan's 46 dB at every crossing (30.7 to 38.3 dB), and the comparator decides 2 mV in 1.99 ns at ss_hot_low against 2 ns.

The supply square wave of the supply_ripple row is 50 mV peak to peak. The ripple bench steps vdda from its nominal value to 50 mV above it, with 1 ns edges, once a frame, and its rising edge falls on the opening of the transfer switches 50 ns into the frame. The supply_ripple figure in the table is that bench's, with every analog block drawn and extracted. A wave of plus and minus 50 mV is outside the row and moves codes by more than 1 LSB. The record of `make ripple-edges` (doc/ripple_phases/edges.txt), which found that edge the worst at every corner, predates the drawn readout.

Linearity of the real-number model (`make linearity`, 100,000 random frames a corner, each corner's parameters from its own model_fit run on 2026-12-21, extracted core, gain unit returned to the buffer's mirror node): worst code error 0.65, 0.71 and 0.79 LSB, INL +0.01 to +0.08, +0.05 to +0.20 and -0.26 to -0.05 LSB, DNL within 0.03 LSB, and a compute SNDR of 35.0, 34.4 and 33.7 dB at tt, ss_cold and ff_hot, against 35.1 dB for an ideal 6-bit quantiser on the same frames. Before the gain unit the same record read 0.88, 1.54 and 1.36 LSB, with the INL a gain slope from the buffer's follower error. doc/model.md gives the model's equations and how each parameter is measured.

Plots
-----

![Transfer of the model](plots/transfer.png)

Output code against the ideal analog code, from the transitions of the real-number model at each corner (`make linearity`).

![INL and DNL of the model](plots/linearity.png)

INL and DNL of the real-number model at each corner (`make linearity`).

![mac_core layout](plots/mac_core.png)

mac_core as drawn by layout/mac_core.py (`make picture`).
