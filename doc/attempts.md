# Targets worked over several attempts

Each target below was worked on at least three times, and each attempt is recorded with the run that measured it. None of them is a binding row of the specification. Those still missed stay in signoff/pending with their best figures, and two were met on later attempts (code_error_margin on the sixth, logic_setup_slack on the fifth).

## Readout within 1 LSB (code_error_margin)

The project's stretch row asks for a code error of at most 1 LSB on the directed set at every corner, so that mismatch and extraction fit inside the 2 LSB limit. Two frames bind. On ss_cold's frame 4 (1.0126 V) the buffer gives -3.1 mV, the summing node -1.3 mV and the comparator about -1.6 mV, and the code reads 32. On ff_hot's frame 1 (1.222 V) the same terms are +3.1, +1.5 and +1.6 mV, and the code reads 61.

| Attempt | Change | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| first cut | | 0.944 LSB, 0.138% | 1.62 LSB, 0.206% | 1.06 LSB, 0.323% | bench column, schematic with estimated wire loads |
| 1 | buffer input pair 24/3 um and mirror 43/3 um, comparator tail 1.0 um, CDAC reference switches doubled, six replica units on vrefp | 0.548 LSB, 0.498% | 1.110 LSB, 0.558% | 1.056 LSB, 0.384% | column decks on the schematic, not kept |
| 2 | as 1, with the buffer back at 24/2 um and the mirror at 43/2 um | 0.944 LSB, 0.112% | 1.110 LSB, 0.257% | 1.056 LSB, 0.346% | bench column, schematic, commit 1bb3dab |
| 3 | as 2, with the CDAC pfet wells on vrefp | 0.944 LSB, 0.114% | 1.110 LSB, 0.284% | 1.056 LSB, 0.346% | bench column, schematic, commit 6b98faf |
| 3, drawn core | as 3, on the extracted core | 0.944 LSB, 0.263% | 1.110 LSB, 0.213% | 1.056 LSB, 0.516% | bench column, extracted core |
| 4 | as 3, with a CDAC gain unit of 0.75 units that samples the buffer and returns to vcm, a matching unit on the replica, and the MSB's last select inverters 1.5 times its drivers | 0.529 LSB, 0.262% | 1.110 LSB, 0.216% | 1.056 LSB, 0.516% | bench column, extracted core, commit 762c230 |
| 5 | as 4, with the buffer's mirror at 30/2 or 60/2 um or its tail at 5 or 10 units | not run | not run | not run | DC runs of the buffer alone, schematic, not kept (table below) |
| 6 | as 4, with a gain unit of 0.8 units returned to the buffer's mirror node in place of vcm | 0.548 LSB, 0.260% | 0.620 LSB, 0.210% | 0.529 LSB, 0.513% | bench column, extracted core, commit cc966d9 |

The figures are code error and MAC error, from runs on 2026-12-20, and on 2026-12-21 for attempt 6. Attempt 1 raised the loop gain by 5 dB, but the larger input pair broke the summing node's matching and the longer mirror left 5 to 9 mV of settling error. Over about 40 sizings of the five-transistor OTA (AC and DC runs on the schematic, not kept) none reached the plan's 46 dB with 60 deg of phase margin. The remaining buffer term is that OTA's limit, so the row needs a different buffer (a cascode), which the specification does not allow, or a smaller error elsewhere.

Attempt 4 takes up the buffer's loss of swing in the CDAC. The gain unit samples the buffer output with the 64 units and returns to vcm for the conversion, so each trial compares the DAC with vcm + (1 + g/64)(Vbuf - vcm). The top plate's parasitic then only lowers alpha, which falls by 1.1%. g is sized from the follower error e(V) that bench model_fit prints at 0.78, 1.0 and 1.22 V, whose slope is -1.07, -1.34 and -0.94% at tt, ss_cold and ff_hot. g = 0.75 (6.0 fF) leaves +0.1, -0.2 and +0.2% of it. The directed set at tt falls from 0.944 to 0.529 LSB. The two binding frames keep their codes, because near vcm (ss_cold's frame 4) the gain unit does nothing, and at full scale on ff_hot it adds 2.6 mV in the direction of the error.

The model does not carry g yet, so the random frames were taken through its equations (luzsum/model.py) with g added, each corner's model_fit parameters and the 100,000 frames of make linearity, outside the project. The same evaluation without g reproduces doc/linearity.md to 0.01 LSB. With the gain unit the worst code error is 0.65, 1.22 and 1.37 LSB at tt, ss_cold and ff_hot (parameters of commit da41dca), against 0.88, 1.54 and 1.36. ff_hot does not improve, because the core's own gain there (ratio 19.71) had already made up most of the buffer's loss. A g of 0.5 would balance the two outer corners near 1.3 LSB.

What is left is offset, and the gain unit did not move it. Referred to the summing node, a transition sits at -e(vcm) - (vcmp - pedestal)/alpha from its ideal place:

| Term (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer e(vcm), buffer_error1 | +1.51 | -2.86 | +6.85 |
| pedestal | +0.45 | +0.09 | +0.72 |
| vcmp | -0.80 | -1.65 | -1.18 |
| (vcmp - pedestal) / alpha | -1.38 | -1.87 | -2.13 |
| transition shift | -0.13 | +4.73 | -4.72 |
| transition shift (LSB) | -0.02 | +0.61 | -0.60 |

These are from bench model_fit on the extracted core at commit da41dca. Before the gain unit the same bench gave the same terms to 0.02 mV, except vcmp at tt (-1.04 mV), which the search resolves to 0.25 mV. The comparator and pedestal terms are nearly equal at every corner and already centre the outer corners on zero, so the spread is the buffer's. In unity feedback the five-transistor OTA's output settles about (Vmirror - V)/A from its input, where A is its gain and Vmirror its mirror node. A is about 80 at every corner, while the mirror node (vdda less the mirror's Vsg) sits at 0.76, 1.08 and 1.44 V at ss_cold, tt and ff_hot (DC, schematic). Supply and threshold move it by 0.68 V, which is 8.5 mV at the output.

Attempt 5 resized the mirror and the tail to narrow that spread (DC runs of the buffer in unity feedback at 1.0 V, schematic, not kept). Every variant moved the mirror node alike at all three corners:

| Buffer | e(vcm) ss_cold | tt | ff_hot | Spread |
|---|---|---|---|---|
| mirror 43/2 um, tail 7 units (as built) | -3.06 mV | +1.02 mV | +5.48 mV | 8.54 mV |
| mirror 30/2 um | -3.52 mV | +0.40 mV | +4.62 mV | 8.14 mV |
| mirror 60/2 um | -2.70 mV | +1.56 mV | +6.28 mV | 8.98 mV |
| tail 5 units | -2.60 mV | +1.49 mV | +5.94 mV | 8.54 mV |
| tail 10 units | -3.72 mV | +0.44 mV | +4.99 mV | 8.71 mV |

The narrower mirror narrows the spread by 0.4 mV but lowers the mirror node to 0.72 V at ss_cold, where e at 1.22 V grows from -6.8 to -7.8 mV, so no sizing was kept. A shift common to all corners is already balanced by the comparator's terms.

Attempt 6 returns the gain unit to the buffer's mirror node. With e = (Vmirror - V)/(1 + A), each trial then compares the DAC with vcm + (1 + g/64)(Vbuf - vcm) - (g/64)(Vmirror - vcm), and with g/64 = 1/A the gain loss and the mirror's offset cancel together, wherever supply and threshold put the mirror node. A is about 80 at every corner, so g = 0.8 (w = l = 1.64 um). The buffer gained a port for its mirror node and the CDAC one for the gain unit's return, and the gain unit's vcm-side pfet sits in a well on vdda, because the mirror node reaches 1.45 V at ff_hot, above vrefp. While the summing node is reset after the sample instant the mirror node sits at 1.088, 0.764 and 1.451 V at tt, ss_cold and ff_hot (bench model_fit, read at the first and last decision edges), and the model takes that level as vreturn.

The directed set reads 0.548, 0.620 and 0.529 LSB at tt, ss_cold and ff_hot on transistors (`signoff sim signoff/luzsum.toml column --corner tt,ss_cold,ff_hot`, extracted core, 2026-12-21), so code_error_margin is met at every corner on its sixth attempt. MAC error is 0.260, 0.210 and 0.513%, as before. The model on the directed set reads 0.548, 0.620 and 0.656 LSB (bench model_fit). The random frames are in doc/linearity.md.

### With the readout drawn

Drawing the readout broke the row again. Every figure below is bench column on 2026-12-21 with mac_core extracted and the blocks named as drawn.

| Attempt | Blocks drawn besides the core | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| 6 (schematic readout) | none | 0.548 LSB | 0.620 LSB | 0.529 LSB | make test at 017f321 |
| 6, CDAC drawn | CDAC (first drawing) | 0.529 LSB | not run | not run | build/int_col_cdaconly |
| 6, buffer and phase generator drawn | buffer, phase generator (CDAC schematic before its single reference switches) | 0.548 LSB | 0.62 LSB | 0.529 LSB | bench column on a copy of the configuration with only these layouts |
| 7 | all four, comparator with the 2.5 um tail (second drawing) | 1.056 LSB | 1.056 LSB | 2.056 LSB | build/int_column_tt2, build/int_column_corners |
| 8 | all four, comparator redrawn symmetric (+0.18 mV plain offset) | 1.056 LSB | 0.548 LSB | 1.056 LSB | build/int_column_final, build/int_column_final_ss |

Attempt 7 moved every mid-scale code up by about 0.4 LSB, which was the second comparator drawing's +2.1 to +2.5 mV column offset, and at ff_hot the full-scale frames read 62 at x = 60.44. Attempt 8 removed that offset in the comparator's drawing, and the mid-scale codes came back, but the full-scale frames (x = 60.44) still read 61 at tt and ff_hot, where the model with the same day's parameters reads 60 at tt. Only the frames near full scale move, where most bottom plates sit on vrefp. Two changes meet there: the CDAC's reference switches became single devices (a 1.68 um pfet to vrefp against a 1.68 um nfet to vrefn), which took back the earlier fix of code-dependent kick return (doc/design_notes.md, 'Comparator kick returned through the references'), and the comparator's tail went from 1 to 2.5 um, which draws more charge at each decision. A wider vrefp pfet costs settling (2.52 um read 1.203 against 1.173 ns at ss_cold on the schematic with the island load), which the drawn CDAC has room for (1.36 ns against 1.5), but it was not tried on the drawn column. code_error, the binding row, reads 1.056 LSB at worst, inside its 2 LSB.

## Buffer loop gain of 46 dB

The plan asks for 46 dB at 0.78, 1.0 and 1.22 V. The first cut gave 32.4 dB at worst (bench buffer, ss_cold at 100 C). The three attempts above took it to 32.6 dB at worst with the 43/2 um mirror (bench buffer, commit 6b98faf); attempt 1 reached about 37 dB at that corner but failed the MAC error and settling. The input pair is held at 24/2 um by the summing node's matching and at least 40 um2 by the offset budget, the mirror's length by its pole, and the output headroom at ss_cold and 1.22 V is 0.4 V.

## Parasitic ratio within 1% of 20 at every corner

The gain errors of the row nodes and the summing node cancel while the summing node's parasitic stays 20 times each row node's. Bench core prints the ratio from AC probes of the extracted core at 1 MHz.

| Attempt | Layout | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | first drawn core, charge switch 1.5 um, plates trimmed for equal gain | 19.77 | 20.17 | 19.49 |
| 2 | row cell and channels redrawn against coupling, charge switch 1.5 um, plates retrimmed | 19.97 | 20.38 | 19.69 |
| 3 | as 2, charge switch 0.84 um, summing plate retrimmed | 20.00 | 20.31 | 19.71 |

All from bench core on the extracted core, 2026-12-20. The summing node's device capacitance is mostly the junctions of the wide reset switches, and the row node's is the small switch junctions and gate overlaps. From tt to ss_cold the first rises 0.8% and the second falls 0.8%, and at ff_hot the first falls 1.6% and the second 0.2%. A metal plate cannot follow that, so the plates are trimmed for equal gain at tt, which lies between the other two corners.

## Charge switch resistance of 20 kOhm at ss_cold

The plan bounds the charge switch at 20 kOhm over 0.5 to 1.5 V at ss_cold, and no wider. Bench switches reads 28.0 kOhm for the drawn 0.84 um switch. The settling that the bound stands for is inside the MAC error, which the core and column benches measure on the extracted core.

| Attempt | Charge switch | Ron at ss_cold | Core MAC error tt / ss_cold / ff_hot | Run |
|---|---|---|---|---|
| 1 | 1.5 um, first drawn core | not run at this width | 0.507% at ff_hot | bench core, extracted |
| 2 | 0.84 um, the lumped-load sweep's minimum, plates retrimmed | 28.0 kOhm | 0.235 / 0.248 / 0.462% | bench core and bench switches |
| 3 | 1.1 um, the effective-load sweep's minimum, row plates and summing plate (40 x 83.15 um) retrimmed | 20.4 kOhm | 0.238 / 0.262 / 0.487% | bench core and bench switches |

All from runs on 2026-12-20 on the extracted core (bench switches on the schematic). Attempt 3 was drawn by layout/mac_core.py with CHARGE_WIDTH = 1.1, TRIM_BASE = 1.36, the row plates 0.04 um shorter on average and SUM_PLATE = (40, 83.15). Its ratio was 20.00 at tt and its worst coupling 0.083 fF, and `signoff run signoff/mac_core.toml` ended SIGNOFF PASS. It read 0.2616% at tt in bench column, against 0.263% for attempt 2, so the stretch row mac_error_fine (0.25%) stays missed either way. The wider switch adds 1.4 fF to each row node. At ff_hot the full-scale-high frames and the eight-weights frame grew, while the ratio was back at 20.00 and the spread of the row nodes fell from 0.15% to 0.04%, so the matching is not the cause. Every corner's MAC error is higher at 1.1 um, so the core stays at 0.84 um and the Ron bound stays unmet. The Ron figures are from the corrected switches bench (its 10 mV drop is now a source of its own, see doc/design_notes.md), run at ss_cold on 2026-12-20 for both widths. Before that fix the bench held the row near 1.0 V and read 21.8 and 16.1 kOhm.

## Setup slack of the logic (logic_setup_slack)

The row asks for no negative setup slack at the slow and fast Liberty corners with a 5% derate. The binding paths are the trial code d[5], launched on the falling edge and due at the CDAC 1.5 ns before the comparator fires on the next rising edge, and the decision dec, due at the SAR register 2.0 ns after the comparator fires. Attempts 1 to 4 clocked the comparator and the CDAC from the net that drives the logic's clk, so the logic's clock tree was spent inside the low half.

| Attempt | Change | Setup slack | Run |
|---|---|---|---|
| 1 | stock flow, SAR register decoding the cycle count in the low half | -1.23 ns | bench flow, 2026-12-20 |
| 2 | controls decoded on the rising edge for the falling edge that follows | -0.53 ns on d[5] | bench flow, 2026-12-20 |
| 3 | as 2, last select inverters of the CDAC doubled | CDAC settling 1.57 ns at ss_cold, against 1.47 | bench cdac_settling |
| 4 | as 2, every select stage of the CDAC doubled | CDAC settling 1.42 ns at ss_cold, but the d[5] edge 80 ps later, so no gain | bench cdac_settling |
| 5 | as 2, comparator clocked from the logic's tree (clk_cmp), dec entering at the end of the SAR register's logic, rising-edge flip-flops behind inverters in place of dfrtn_1 | +0.084 ns (dec into d[1]); d[5] +0.096 ns | bench flow, 2026-12-20 |

Attempt 2 in numbers: from the falling edge at clk, d[5] took 0.73 ns of clock tree (two levels, which the tree builder makes for 35 sinks), 1.0 ns of clock-to-output and 0.41 ns of port buffer into the 90 fF of the select gates, 2.15 ns in all. The CDAC needs 1.47 ns at ss_cold (bench cdac_settling), and after its first 0.3 ns it follows vrefp's recovery through the bench's 100 Ohm, so faster drivers do not shorten it. Attempts 3 and 4 were not kept.

Attempt 5 moves the comparator's edge instead. sar_logic passes clk on as clk_cmp, the tree builder drives that port from a leaf, and flow/constraint.sdc makes clk_cmp a generated clock on its port once the tree is built, with the CDAC's and the comparator's budgets counted from it. Each corner is timed in a session of its own, because a generated clock's latency mixes corners when both are loaded. The cycle as timed at the slow corner:

- d[5]: 1.04 ns of tree, 0.09 ns of the flip-flop's own clock inverter, 0.92 ns of dfrtp_2 clock-to-output and 0.36 ns of buf_12, against clk_cmp at 0.87 ns (early derate) plus the period less 1.5 ns: +0.096 ns.
- dec into d[1]: clk_cmp at 0.96 ns (late derate), 2.0 ns for the comparator, 0.29 ns of port and input buffer and 0.45 ns of two gates, against the register's clock at 1.02 ns less 0.36 ns of setup: +0.084 ns.

The parts of attempt 5 were tried one at a time on the same flow (runs of flow/run.sh on 2026-12-20, not kept):

| Variant | Setup slack |
|---|---|
| comparator from the tree, budgets from clk_cmp by -reference_pin, which applies no derate to the comparator's edge | -0.047 ns (dec into d[5]) |
| as above, dec entering at the end of the logic | +0.012 ns |
| as above, clk_cmp a generated clock with both derates, one corner a session | -0.040 ns |
| as above, clk_cmp's buffer moved by hand onto the SAR register's leaf | -0.074 ns |
| as the third, dfrtn_1 kept out of synthesis (attempt 5) | +0.084 ns |

The row is met, with 84 ps to spare at the slow Liberty corner. The budgets it rests on are the CDAC's 1.5 ns (1.47 ns measured at ss_cold) and the comparator's 2.0 ns (1.76 ns measured through the CDAC at ss_cold). The fast corner has 0.85 ns of setup slack and 0.16 ns of hold slack.

## CDAC settling with the drawn islands (R22)

cdac_settling is locked at 1.5 ns. Before drawing, the schematic had to settle the largest step to 0.15 LSB in 1.3 ns at ss_cold with 0.4 fF a unit on every bottom plate, which the kit's MIM model leaves out. Every figure is bench cdac_settling at ss_cold on 2026-12-21.

| Attempt | Change | Schematic, 0.4 fF a unit (ns) | Drawn (ns) | Run |
|---|---|---|---|---|
| start | gain unit, full transmission gates to both references | 1.467 (1.451 without the load) | | build/cdac_island |
| 1 | one switch per reference, vrefp pfet 2.52/0.35 um a unit, no seln inverter | 1.203 | | build/cdac_single_switch |
| 2 | as 1, replica selects scaled with its units | 1.212 | 2.021, then 1.941 with chained logic and the arrays over their switches | build/cdac_replica_s8, build/cdac_drawn2 |
| 3 | as 2, 1 um track pitch with vss shields | | 1.701 | build/cdac_drawn3 |
| 4 | as 3, delay stages 1/2 um and doubled plate drivers | 1.214 | 1.563, then 1.522 with the plate tracks placed first | build/cdac_timing_sch, build/cdac_drawn5 |
| 5 | as 4, vrefp pfet 1.68/0.35 um a unit | 1.173 | 1.4425 | build/cdac_final_sch, build/cdac_signoff |

The schematic met 1.3 ns from attempt 1. Zeroing wiring in copies of the drawn decks located the rest: without any bottom-plate wiring the drawn CDAC settled in 1.278 ns, without the MSB island's wiring alone in 1.384 ns, and without the vrefp or vrefn wiring in 1.418 and 1.491 ns. Other variants run on the schematic and not kept: pfet wells on vdda 1.178 ns (rejected for supply coupling into vin), a vrefn nfet of 2.1 um 1.223 ns, logic 1.5 times wider 1.207 ns, an MSB boost of 2 1.213 ns.

## Decision time of the drawn comparator (comparator_decision)

comparator_decision is locked at 2.0 ns from the clock edge to dec for a 2 mV input with each input on 600 fF, on the drawn comparator at every corner. The schematic took 1.31, 1.75 and 1.09 ns at tt, ss_cold and ff_hot, and the first drawing put 3 to 11 fF of wiring on each internal node. At ss_cold every drawn stage fell further behind the schematic's: the gated clock crossed mid-supply 0.36 ns after the edge against 0.15 ns, the drains 1.29 against 0.88 ns and the latch 1.83 against 1.25 ns, and the SR latch had not turned when the 3.1 ns window closed. Every figure below is the drawn comparator in bench comparator of signoff/comparator.toml on 2026-12-21 unless its run says otherwise.

| Attempt | Change | tt (ns) | ss_cold (ns) | ff_hot (ns) | Run |
|---|---|---|---|---|---|
| 1 | first drawing, schematic sizes, tail 1 um | 2.44 | no decision within the window | 1.94 | build/comparator2_base |
| 2 | tail 3 um, SR latch NORs and output inverter three times, set inverters twice, clock gate twice | 1.49 | 2.19 | | build/comparator_mend_tt, build/comparator_mend_ss_cold (the characterisation bench) |
| 3 | tail 1 um, clock gate twice, latch lengths 0.2 um (nfets) and 0.15 um (pfets), set pfets 2 um, SR latch NORs and output inverter three times | 1.82 | 2.57 | 1.51 | build/comparator2_a1 |
| 4 | as 3, latchn and latchp tracks 2 um apart, which took their coupling from 4.6 to 3.8 fF | 1.81 | 2.49 | 1.51 | build/comparator2_a2 |
| 5 | as 4, tail 2.5 um, clock gate three times | 1.31 | 1.82 | 1.08 | build/comparator2_a3, build/comparator2_signoff |

Attempt 5 is kept. The sizes of attempts 3 and 4 take nothing from the column's offset, and they were not enough. Scratch reruns of attempt 4's extracted netlist at ss_cold, with devices rescaled in place, showed where the rest lay. The latch widths doubled, or its pfets at two thirds or twice their width, left 2.49 ns as it was, and a smaller output inverter or SR latch was slower. Taking every wiring capacitor off one group of nets gave 2.10 ns for the latch nodes, 2.18 ns for the SR latch and dec, and 2.21 ns for gated, the tail and the drains, so no single redrawing would close the gap. The tail set the pace: 2.18, 1.94 and 1.77 ns at 1.5, 2 and 3 um in the same reruns. On attempt 5, latch lengths back at 0.4 and 0.3 um read 2.10 ns, so the shorter latch is kept, at about 0.85 mV of input-referred sigma by area instead of 0.6 mV.

The wider tail costs offset in the column, because the pair takes its channel charge from top and replica sooner. Bench comparator of signoff/luzsum.toml (schematic, column case) read these column offsets:

| Tail | tt (mV) | ss_cold (mV) | ff_hot (mV) | Run |
|---|---|---|---|---|
| 1 um, first sizes | -0.69 | -1.14 | -0.76 | build/comparator2_column_tail1 |
| 3 um, attempt 2's sizes | | -2.65 | | build/comparator_mend_sch_ss |
| 2.5 um, attempt 5 | -1.34 | -2.12 | -1.43 | build/comparator2_column_a3 |

With the drawn comparator in the same bench (a scratch copy of signoff/luzsum.toml with the comparator's layout key, build/comparator2_column_drawn) the column offset read +1.98, +0.87 and +2.44 mV and the decision through the CDAC 1.34, 1.85 and 1.12 ns. The drawn comparator's own offset on plain inputs is +3.14, +2.74 and +3.62 mV, where the schematic's is under 0.02 mV. Its paired nodes are within 0.22 fF of each other (hold and holdb aside, 1.3 fF, as holdb alone drives dec), but some couplings to other nets are not: latchn has 0.68 fF to gated against 0.41 fF on latchp, and 3.29 fF to vss against 2.57 fF.

### Offset of the drawn comparator

The schematic's plain offset is under 0.02 mV, while the second drawing read +3.14, +2.74 and +3.62 mV at tt, ss_cold and ff_hot. Scratch reruns of its extracted netlist at tt, with each coupling of a paired net averaged with its mirror (latchn to gated with latchp to gated, and so on), located it. With every coupling averaged the offset fell to +0.01 mV, so the devices themselves are matched. Averaging the latch nodes alone left +0.78 mV, the drains alone +2.44 mV and the SR latch alone +3.63 mV. Two couplings carried most of it:

- On the reset pfets of the latch, the gated stubs run beside a latchn stub that reaches the far latchn track and a latchp stub that stops at the near latchp track. latchn took 0.68 fF from gated against 0.41 fF on latchp. gated rises as the decision starts and lifts latchn more.
- In the ABBA pair both units at the ends of the row were inp's. Their drain and gate stubs faced the dummies and the field at the ends and took about 0.2 fF more to vss than inn's (drainp 4.63 against 4.39 fF, inp 3.31 against 3.13 fF).

Every figure below is the drawn comparator in bench comparator of signoff/comparator.toml (plain inputs on 600 fF, extracted) on 2026-12-21, with scratch copies of that configuration pointing at each attempt's GDS.

| Attempt | Change | Offset tt (mV) | Offset ss_cold (mV) | Decision tt (ns) | Decision ss_cold (ns) | Run |
|---|---|---|---|---|---|---|
| second drawing | | +3.14 | +2.74 | 1.31 | 1.82 | build/comparator2_signoff |
| 1 | every latch stub runs to the farther latch track | +0.93 | +0.85 | 1.38 | 2.02 | build/comparator3_a1 |
| 2 | only the latch stubs beside a gated stub run to the farther latch track | +0.93 | +0.81 | 1.31 | 1.83 | build/comparator3_a2 |
| 3 | as 2, input pair as ABBA BAAB with 3 um fingers (8 units of two fingers instead of 4 of 6 um) | +0.18 | +0.18 | 1.34 | 1.86 | build/comparator3_signoff |

Attempt 1 balanced gated (0.64 against 0.59 fF) but put the extended stubs beside the other latch node's stubs, which took the capacitance between latchn and latchp from 3.77 to 6.31 fF and the decision past 2.0 ns at ss_cold. Attempt 2 extends only the stubs beside gated, for the same balance at 3.84 fF between the latch nodes. Attempt 3 gives each side one unit at an end of the row with both centroids still in the middle, and drainp and drainn are then within 0.01 fF of each other in total, as are inp and inn. The fingers are half as wide, so the row is 12 um longer and the drains carry 14.7 fF instead of 11.4 fF, which costs 0.03 ns at ss_cold against attempt 2. The cell is 58.31 x 31.96 um (1,864 um2) instead of 46.31 x 34.96 um (1,619 um2).

Attempt 3 is kept. At ff_hot it reads +0.18 mV and 1.11 ns (build/comparator3_signoff, SIGNOFF PASS). The rest is in the latch nodes and the SR latch, and the two nearly cancel. latchn still has 0.65 fF more to vss and 0.51 fF less to vdda than latchp, as latchn's outer track lies by the nfet row and latchp's by the pfet row. hold carries 9.0 fF and holdb 10.3 fF, since holdb alone drives dec. In scratch reruns of attempt 3's extracted netlist at tt, averaging the latch nodes' couplings alone takes the offset to +0.01 mV, and averaging the SR latch's alone raises it to +0.60 mV. A dummy inverter on hold, which would be a device in the schematic, would load hold and holdb alike and so was not tried.

The column offset is read at the top plate, fed through the CDAC and the replica array, in bench comparator of a scratch copy of signoff/luzsum.toml with the comparator's layout key, so that every block is extracted (2026-12-21). The same bench reads the plain offset. The second drawing's column offset read +1.98, +0.87 and +2.44 mV with the CDAC as its schematic (build/comparator2_column_drawn).

| Drawing | Plain offset, tt / ss_cold / ff_hot (mV) | Column offset, tt / ss_cold / ff_hot (mV) | Decision through the CDAC (ns) | Run |
|---|---|---|---|---|
| second drawing | +3.14 / +2.74 / +3.62 | +2.10 / +1.48 / +2.50 | 1.33 / 1.84 / 1.11 | build/comparator3_column_second |
| attempt 3 | +0.18 / +0.18 / +0.18 | -0.82 / -1.01 / -0.85 | 1.36 / 1.88 / 1.15 | build/comparator3_column_new |
| schematic (signoff/luzsum.toml as committed) | +0.02 / -0.02 / +0.02 | -1.08 / -1.39 / -1.15 | 0.79 / 1.02 / 0.68 | build/comparator3_column_schematic |

The drawn comparator's column offset now lies 0.26 to 0.38 mV above the schematic's at every corner, where the second drawing's lay 2.9 to 3.7 mV above it.
