# Real-number model

The column's analog path is modelled in SystemVerilog with real numbers (model/column_model.sv), and the RTL of the SAR logic (rtl/sar_logic.sv) converts it, both in Icarus (`iverilog -g2012`, `vvp`). The model holds the equations below, and every parameter is measured at the corner by short ngspice decks on the extracted core and the block schematics, so a change to a block moves the model's codes.

## Equations

- Charge phase, at the end of phi1, for each weighted row: `Vx = Vin + (Vx0 - Vin) exp(-T1 / ((Rs + Ron_c) Cu))`, then the charge switch's injection `Vx += (q0 + q1 Vin) / Cu`. Rs is the 1 kOhm bench source and Vx0 the row's voltage from the frame before.
- Transfer phase, at the end of phi2: `V = (Csum vcm + Cp vcm + sum w (Cu + Cx) Vx - sum w qt(V)) / (Csum + Cp + sum w (Cu + Cx))` with `qt(V) = qt0 + qt1 V`, the transfer switch's channel charge. The rows settle through Ron_t. Their mean difference to the summing node decays with the series capacitance and their spread with `Ron_t (Cu + Cx)`, and the weighted rows keep what is left for the next frame. A frame with no weight, or a transfer while rstw is high, leaves the summing node at vcm.
- Buffer, at the fall of track: `Vbuf = V + e(V)`, with e linear between the three measured levels and extended beyond them.
- Comparator, on each rising clock edge with en high: `top - replica = alpha ((vrefn + d (vrefp - vrefn) / 64) - (vcm + (1 + g/64) (Vbuf - vcm) - (g/64) (Vreturn - vcm))) + pedestal`, and dec is high when this exceeds Vcmp. The CDAC's 64 units and a gain unit of g units sample Vbuf, and the gain unit returns to the buffer's mirror node (Vreturn) for the conversion, so the conversion gain from the buffer output is (64 + g) / 64 and the mirror node's level enters with g/64.

Since q0 and q1 are fitted to the row's step and the equation divides by Cu, they are the injected charge referred to Cu (the step times Cu), not the charge on the whole row node.

The level that the converter sees is the last trial's code less its residual over alpha, `level = (code | 1) - (top - replica - Vcmp) / (alpha LSB)` in LSB, with top minus replica taken in the last trial (the one with d[0] set). It places the input between codes, so the model and the transistors can be compared on it even where their codes differ.

## Interface

The testbench drives `column_model` with the outputs of `sar_logic` and returns dec to it.

| Port or member | Kind | Meaning |
|---|---|---|
| clk | input | the 160 MHz clock; the comparator decides on its rising edge |
| win1, win2 | input | charge and transfer windows; each phase ends on the window's fall |
| track | input | CDAC tracking; its fall is the sample instant |
| rstw | input | coarse reset; high at the end of phi2 forces vcm |
| en | input | comparator enable |
| d[5:0] | input | CDAC trial code |
| dec | output | top plate above replica by more than Vcmp; starts low |
| `real vin[0:15]` | member | row inputs in volts |
| `logic [15:0] weight` | member | bit i is the weight of row i |
| `real residual` | member | top minus replica in the last trial of the frame |
| `task load_parameters(string path)` | task | reads one parameter file; must run before the first phi1 ends |

vin and weight are read at the fall of win1 and again (weight only) at the fall of win2, so a testbench sets a frame's vector between the previous frame's fall of win2 and its own fall of win1. model/column_bench.sv sets it at the previous frame's sample instant. A window that falls from unknown when the logic is reset ends no phase. Frame boundaries are taken from the windows, so the model does not depend on when the logic's reset is released.

## Parameter file

One `name value` pair a line in SI units, with `#` starting a comment line. The model stops with `$fatal` if the file is missing, a value is garbled, a name is unknown or given twice, any of the 23 names is missing, a capacitance, resistance, time or gain is not positive, or g is -64 or less. luzsum/model.py reads and writes the same format.

| Name | Meaning | Measured by |
|---|---|---|
| cu, csum | row and summing capacitors | the kit's MIM model at the corner, sizes from spice/mac_core.sp |
| cx, cp | row-node and summing-node parasitics | AC probes at 1 MHz of the core with the buffer and CDAC on it, as the core bench |
| ron_c, ron_t | charge and transfer switch resistance, worst from 0.5 to 1.5 V | DC sweep of row 0 with both switches closed, 10 mV across |
| t1, t2 | phi1 and phi2 widths | phase generator in the frames deck |
| q0, q1 | charge switch injection | row steps when phi1 opens, frames deck |
| qt0, qt1 | transfer switch channel charge | summing node against charge conservation, frames deck |
| buffer_level0..2, buffer_error0..2 | summing-node level and `Vbuf - V` at the sample instant | frames deck |
| alpha | top-plate attenuation | comparator search: the step of top minus replica from the MSB trial to the MSB and bit 4 trial (16 LSB), at the same buffered input |
| g | gain unit in CDAC units | comparator search: `64 (slope / alpha - 1)`, where the slope is that of top minus replica against the buffered input with the MSB trial set |
| vreturn | the gain unit's level during the conversion, the buffer's mirror node | frames deck, the mean of the mirror node just before the first and the last decision edge of the frames whose conversion lies within the run |
| pedestal | top minus replica with the MSB trial set and the buffered input at vcm | comparator search |
| vcmp | top minus replica at which dec turns | comparator search |

The frames deck runs the phase generator, extracted core, buffer, tracking CDAC and an idle comparator for three frames with every weight set, driven by windows with the logic's timing (0.95 ns after each clock edge). The inputs put the ideal summing node at 0.78, 1.0 and 1.22 V. The comparator search runs the column case of bench/comparator.sp (bench/comparator_column.sp) on a shorter timeline, one ngspice process a step, from the buffered input at vcm outward on a 0.25 mV grid. One more step at the first step's buffered input sets bit 4's trial beside the MSB, which gives alpha alone. The LSB's step was used first, but on the drawn CDAC the LSB still had 6% of its step to settle at the read instant, which moved g by 4 units; a 16 LSB step makes that error sixteen times smaller. In that case the gain unit returns to vcm, so g, alpha, the pedestal and Vcmp are measured apart from the return level. The switch and capacitance decks take their circuits from bench/ in the same way: the row drive of the switches bench (bench/row_drive.sp) and the load and AC probes of the core bench (bench/core_load.sp).

## Benches

| Bench | Runs | Prints |
|---|---|---|
| model_fit | characterisation, then the model on the directed set | model_code_error_lsb and every parameter |
| model | the same, with the transistor column on the directed set beside it | also code_mismatch_lsb, residual_mismatch_lsb and column_code_error_lsb |

Both are command benches (`python3 -m luzsum.model_bench`, with `--column` for model) that list the five blocks in `cell`, so the decks take their header and extracted core from signoff. Each deck is one ngspice process with at most one transient, one thread and only its measured nodes saved, and at most two run at once (one beside the transistor column in bench model). The parameter file is written to the run folder as model_parameters.txt. The first frame of the directed set is discarded, as in the column bench. The `model_code_error` row (at most 2 LSB at every corner) and the fault tests/faults/buffer_mirror_standard_vt.patch rest on model_fit.

residual_mismatch_lsb is the worst difference between the model's and the column's level seen by the converter, in LSB, over the directed set after the discarded frame. Both levels take alpha and Vcmp from the same characterisation. The column's top plate and replica are read 0.1 ns before the clock edge of each frame's last decision starts, as the comparator search reads them before the MSB decision.
