# Design notes

Failures met while building the column, each with its symptom, cause and fix.

## Logic outputs stuck low in d_cosim
- Symptom: every output of the Icarus logic stayed at 0 V, and the clock appeared not to reach it.
- Cause: d_cosim maps its port lists onto the module's vectors most significant bit first, so the clock drove the vector's lowest bit, which the wrapper read as `dec`.
- Fix: the wrapper bench/sar_logic_cosim.sv reads `inputs[2]` as the clock and packs its outputs in the order of the subcircuit's port list.

## Time reversal in the Icarus shim
- Symptom: column runs stopped printing codes and their logs filled with `time reversal ... in Icarus Shim VPI`.
- Cause: the slow corner's clock-to-output was written as a delay in the Verilog wrapper while d_cosim's own delay was set near zero. Icarus then ran ahead of ngspice, which stepped back after a rejected time point.
- Fix: the wrapper has no delay, and d_cosim carries `delay=0.45n`. In three-frame column runs at tt a setting of 0.9 ns gave 1.85 ns from the clock edge to an output and a near-zero setting gave 0.06 ns, so d_cosim applies its delay on the way in and on the way out, and 0.45 ns gives about 0.95 ns. The column bench runs at all three corners then showed no reversal.

## Bottom-plate sampling added charge to the shared plate
- Symptom: the plan's row had a bottom-plate switch opened early by phi1e, which a second review showed to add about 0.4% of full scale at ff_hot with all weights set.
- Cause: the top plate, not the bottom plate, is shared in phi2. The charge frozen on the floating bottom plate is mirrored onto the top plate while the input still drives it, and is then shared when the bottom plate returns to vss.
- Fix: each row capacitor's bottom plate is tied to vss, and phi1e is not generated.

## Summing-node parasitic four times the matched value
- Symptom: the first column bench run at tt (schematic) read every full-scale vector about 4% of the span short (MAC error 2.1% of full scale), with almost no offset.
- Cause: the summing node carried about 260 fF of parasitic (60 fF of estimated bus wire, reset switches 20 um wide, the buffer's input) against 20 times a row node's 5.6 fF. The effective ratio was 21.4, not 20.
- Fix: bus estimate 30 fF, coarse reset 10 um, fine reset 6 um, and a matching plate on each row node (4 fF with the row wire). A one-off AC probe of both nodes at 1 MHz (schematic, buffer and CDAC attached, deck not kept) gave an effective ratio of 20.00 at tt, 20.05 at ss_cold and 19.97 at ff_hot.

## Comparator decided 6 mV inputs the wrong way in the column
- Symptom: in a three-frame column run at tt (schematic), decisions late in each conversion were wrong with the top plate up to 6 mV above the replica, although the comparator bench found no offset.
- Cause: the replica was a plain capacitor to vss, while the top plate reaches its references through the bottom-plate switches and 100 Ohm. The comparator's 60 fC kick moved the top plate faster than the replica in the first 100 ps of each decision.
- Fix: the replica is a second unit array parked on vrefn through the same switches, so both inputs present the same impedance.

## Signal-dependent switch charge
- Symptom: with the parasitics matched, a full-scale vector still read about 1% of the span short at tt (0.59% of full scale with the charge switch at 1.1 um).
- Cause: each closed transfer switch holds channel charge that grows with the summing-node voltage (the PMOS at L = 0.35 um dominates), and that charge is taken from the shared charge. The charge switch works the other way: its injection at the end of phi1 spreads each row node by about 10 mV per 0.5 V of input.
- Fix: the transfer switch stays at 0.84 um, the least that meets 35 kOhm at ss_cold with a half-size dummy, and the charge switch is widened to 1.5 um, where its spread cancels the transfer switch's loss. `make sweep` at tt (doc/sweep/tt.csv, schematic with estimated wire loads) gives 0.14% of full scale there, against 0.59% at 1.1 um and 1.03% at 2.2 um. The drawn core's row nodes carry about 37 fF instead of 4 fF, which moved the best width again (see the drawn-core notes below and the README).

## Buffer gain short of 46 dB
- Symptom: the buffer bench (schematic) gives 32 to 37 dB of loop gain over the corners and temperatures against the 46 dB planned. A three-frame column run at tt showed a follower error of +5 mV at 0.78 V and -1.3 mV at 1.22 V.
- Cause: the LVT devices' output resistance at L = 1.5 to 2 um. Longer input devices cost phase margin, and a longer mirror pulls its pole under the unity-gain frequency.
- Fix: the mirror is 43/2 um, which gives 1 to 2 dB more and still settles before the sample instant (buffer bench: 32.6 dB worst, at ss_cold and 100 C). The five-transistor OTA cannot reach 46 dB here. In a study of about 40 sizings (AC and DC, schematic, scripts not kept) none reached 46 dB with 60 deg of phase margin, because the input pair's gate is part of the summing node's matched parasitic, a longer mirror lowers the mirror pole below the crossing, and the output has only 0.4 V of headroom at ss_cold and 1.22 V.

## Comparator drains above the supply
- Symptom: in the comparator bench at tt the StrongARM's input-pair drains rise to about 2.6 V for a few hundred picoseconds when evaluation starts.
- Cause: the kit model's charge partition in the large input pair. It costs about 0.2 ns of decision time.
- Fix: none in this cut; decisions meet 2 ns at ss_cold.

## Comparator latch loaded unequally
- Symptom: 2 mV inputs repeated the previous decision in the comparator bench.
- Cause: a NAND SR latch on the latch nodes loaded them according to its own state.
- Fix: inverters between the latch nodes and a NOR SR latch.

## CDAC top and replica switch charge
- Symptom: a 16 um top and replica switch left 3.6 to 4.7 mV of offset at ff.
- Cause: the released charge divides differently on the top plate and on the replica.
- Fix: nfet 2 um and pfet 6 um, which left at most 0.14 LSB in a one-off CDAC transient (deck not kept).

## Slow release of the CDAC bottom plates
- Symptom: the bottom plates left the buffer 815 ps after the top switch opened at tt.
- Cause: slow delay inverters and weak drivers on the 0.35 pF switch-gate net.
- Fix: minimum delay stages and stronger drivers, 245 to 395 ps over the corners in the same one-off transient.

## Ripple phase sweep read whole conversions as disturbed
- Symptom: the first record of `make ripple-phases` at tt gave about 30 LSB of disturbance at ten of the sixteen phases.
- Cause: the decision inputs were compared cycle by cycle with the quiet run even after one decision had gone the other way, so every later trial differed by whole bits.
- Fix: each conversion is compared up to the first decision that went the other way, read from the direction of the next trial. The record was analysed again from the same waveforms (`--reanalyse`), and the worst phases are 56.25 ns and 6.25 ns at every corner.

## Via2 enclosure on the met2 tracks
- Symptom: KLayout's deck reported via2.5 and Magic via2.4a on every row cell of the first drawn core.
- Cause: the met2 tracks ended 0.06 um past their via2 cuts. KLayout's message names met3, but the rule it checks is met2's enclosure.
- Fix: every track runs 0.2 um past its last via.

## Poly contact beside p-diffusion
- Symptom: Magic reported licon.9 and psdm.5a at each PMOS gate contact, and poly spacing and overhang errors once the contact was moved.
- Cause: Magic wants 0.235 um from the poly contact to p-diffusion, not the 0.19 um that was drawn, and the moved contact left the gate poly short of its head.
- Fix: the gate contact centre sits 0.33 um above the diffusion and the gate poly runs up to the centre of the head.

## Via3 cuts off grid
- Symptom: some via3 cuts came out 0.195 um wide.
- Cause: each edge of a cut was rounded to the 5 nm grid on its own.
- Fix: the drawing rounds the centre of a cut first and places the fixed size around it.

## Row-node parasitic six times the estimate
- Symptom: the first extraction gave 23 to 38 fF on the row nodes and 220 fF on the summing node, against 4 fF and 80 fF estimated.
- Cause: Magic's fringe from met4 edges down to met3 (about 70 aF per um of edge) dominated, because the met4 leads ran over the shared met3 bottom plate.
- Fix: the bottom plate is split into one strip for each row of units, so the leads run over field. The row nodes still carry about 33 fF of lead, so the summing node gets a 40 x 112 um met4 plate over the vss plate to keep the ratio near 20.

## Rows coupled through the leads
- Symptom: the core bench (extracted) missed the 1% limit at ff_hot with 1.04% on the eight-weights frame.
- Cause: neighbouring met4 leads coupled up to 5.4 fF, so each floating row loaded its neighbours differently.
- Fix: grounded shields on met3 between the leads. The worst row-to-row coupling fell to 1.5 fF and ff_hot to 0.61%.

## Matching plates set by area missed by 37%
- Symptom: with each row's lead and plate equal in area, the row-node capacitances spread by 37% in the core bench.
- Cause: edge fringe, not area, sets most of a lead's capacitance.
- Fix: each plate is sized from an area and edge estimate of its lead plus a length fitted to the extraction (TRIM_EXTRA), which leaves 0.25% spread.

## Summing track crossed by the row stubs
- Symptom: each row node coupled about 1 fF to its own input and to the summing node.
- Cause: met1 stubs of the switches crossed the met2 summing track.
- Fix: the summing track runs below the devices, which halved the coupling to about 0.5 fF.

## Comparator kick returned through the references
- Symptom: in a column run at ss_cold (schematic) a top plate 4.4 mV below the replica was decided above it, and codes read 1 to 1.6 LSB low.
- Cause: a 1.5 um tail turned the input pair on in 0.2 ns, and the pair's channel charge (about 100 fC from each input) returned through the 100 Ohm references. vrefn dipped 14 mV and vrefp 6 mV. The replica sat wholly on vrefn while the top plate is split between both, so the replica fell further.
- Fix: a 1.0 um tail, reference switches twice the input switch with drivers to match, and six of the 64 replica units parked on vrefp. The in-circuit offset at the top plate fell from -4.39 to -1.31 mV at ss_cold (comparator bench, column case). A 0.5 um tail removed more of it but took 2.9 ns to decide at ss_cold.

## Larger buffer input pair broke the matching
- Symptom: a 24/3 um input pair gave 5 dB more gain, but the column's MAC error at ss_cold rose from 0.21 to 0.56%.
- Cause: the pair's gate capacitance is part of the summing node's parasitic, which is matched to 20 row nodes.
- Fix: the pair stays at 24/2 um.

## Longer buffer mirror left the output unsettled
- Symptom: with a 43/3 um mirror the buffer output was 5 to 9 mV from its final value at the sample instant.
- Cause: the mirror pole fell below the loop's crossing.
- Fix: 43/2 um.

## Supply step on the CDAC bottom plates
- Symptom: with the square wave on the analog supply, a 30 mV step at the sample instant moved the buffer output by 10.3 mV at ss_cold, and the decision inputs by about 1 LSB.
- Cause: the bottom plates (the buffer output while tracking) carried about 300 fF of pfet drain junction to wells on vdda, which the buffer cannot hold against at the edge rate.
- Fix: the wells of the CDAC bottom-plate pfets are tied to vrefp, which is at or above every level the bottom plates take. The buffer output now moves 2.7 mV and the decision inputs 0.1 to 0.5 mV.

## Readout error above 1 LSB at the outer corners
- Symptom: code_error_margin misses at ss_cold (1.11 LSB) and ff_hot (1.06 LSB) on the directed set.
- Cause: three terms add on the binding frames. On ss_cold's frame 4 (1.0126 V) the buffer gives -3.1 mV, the summing node -1.3 mV and the comparator about -1.6 mV. On ff_hot's frame 1 (1.222 V) they are +3.1, +1.5 and +1.6 mV. The buffer term is the five-transistor limit above.
- Fix: none that holds the other rows. Three attempts are recorded in doc/attempts.md.

## Analog ripple figure missed the comparator's share
- Symptom: a ripple figure built from the column's decision inputs (top minus replica, and the sampled buffer output) against a quiet run, plus a comparator block deck with the square wave, read 1.10 LSB at ss_cold. A bisection of the code-32 threshold at ss_cold moved it by 0.50 LSB, while top minus replica had moved only 0.14 LSB and the block deck's trip point 0.009 LSB.
- Cause: inside the column the comparator decides with errors of several mV that depend on the earlier decisions and on the reference bounce, which a block deck does not see. The sampled buffer output is read at the track edge, where the wave's own edge also falls, so that term overstated.
- Fix: bench ripple bisects the thresholds of codes 4, 32 and 60 with and without the wave, one short ngspice process a step, to 1/16 LSB.

## Offset steps ran at the transient's print step
- Symptom: each offset step took 17.6 s of CPU.
- Cause: ngspice's largest time step defaults to the step of the tran line, 0.1 ns, so quiet stretches were simulated finely.
- Fix: a 0.5 ns step, which moved top minus replica by under 0.01 mV and cut a step to 12.1 s, and each step stops 2.2 ns after the clock edge that takes the MSB decision.

## A step rerun by hand decided otherwise
- Symptom: an offset step deck rerun by hand in its run folder cleared the MSB where signoff's run had kept it.
- Cause: signoff runs ngspice with its own init file, which sets the compatibility mode and so the mismatch draw.
- Fix: steps are only rerun through signoff.

## Ripple square wave with two edges at one instant
- Symptom: the first ripple stimulus put a falling and a rising edge at the same instant where the two phases met.
- Cause: a wave rising 56.25 ns into a frame is still high 6.25 ns into the next, where the other phase rose.
- Fix: one phase a run, with a test that the wave's points never go back in time.

## Top-plate gain read from a small difference
- Symptom: the phase sweep's conversion from decision inputs to LSB at the summing node jumped between runs.
- Cause: the top-plate gain was taken from the code-32 MSB trial, where the CDAC and the sample differ by a few mV and the switch pedestal does not cancel.
- Fix: the gain is read from the quiet frames at codes 8 and 56.

## Extracted wiring loads lumped into the schematic did not match the drawn core
- Symptom: the width sweep on the schematic with the extracted wiring capacitors lumped on each row node and on the summing node gave 0.71% at tt for the 0.84 um charge switch, where the extracted core itself gives 0.24% (bench core).
- Cause: Magic's extraction gives the summing net larger junction areas than the schematic's per-device estimates, so the lumped schematic's ratio of parasitics was about 15, not 20, and its gain error was the drawn core's plus about 1.5%.
- Fix: `make sweep` also lumps in the difference between the extracted core's probed Cp and Cx and the schematic's (bench core at tt), which keeps the drawn core's ratio.

## Column timed out in a loaded CI run
- Symptom: a clean-clone `make test` run while the mismatch and phase-sweep records shared the machine stopped the column bench at its 20-minute time-out, and the buffer fault's patch no longer applied.
- Cause: the extracted core slows the column transient to about 8 CPU-minutes, which a loaded machine stretched past 20 minutes of wall time, and the patch was written against the first cut's buffer.
- Fix: 40 minutes for the column and 45 for a ripple corner, and the patch regenerated on the current buffer. The next clean-clone run on an idle machine passed.

## Searches over their CPU budget
- Symptom: make test took 226 CPU-minutes. The ripple bench took 24 CPU-minutes a corner in 48 steps, and the offset search 3.5 CPU-minutes a sample in 7 steps.
- Cause: each search spent its first two steps on the ends of a wide span and then halved the whole span, and a step costs about 9 s of netlist expansion before its transient. Steps cannot share one process, because a second `tran` after `alter`, with or without `reset`, left d_cosim with no ports (a warning of mismatched co-simulator counts, 3/0) and froze the logic.
- Fix: luzsum/search.py starts at the expected turn, doubles its distance outward until the decision changes and then halves. The ripple search under the wave starts from the quiet interval on the same 1/16 LSB grid, first 1/4 LSB out, so the shift keeps its 1/16 LSB bound, and the offset search stops at 5/16 LSB. A ripple corner took 652 s of ngspice CPU at ff_hot (0.1875 LSB, against 0.211 before), and an offset sample four steps.

## Kit-cell netlist stopped at a tie cell
- Symptom: with the reset synchroniser in the RTL, `make build` stopped in luzsum.cells_netlist with "pin LO of ... sky130_fd_sc_hd__conb_1 is not connected".
- Cause: the synchroniser's first stage loads a constant 1. Yosys ties it with one conb_1 and leaves the cell's unused LO output out of its netlist, and the netlister refused any pin without a net.
- Fix: an unused output of a tie cell gets a net of its own (open<N>_lo). Any other unconnected pin still fails. The netlist now has 93 cells against 76. Two flip-flops, the tie cell and a buffer are new, and ABC mapped the unchanged next-state logic into 13 more cells (21 nand2_1 against 3). The power bench at tt read 0.1216 mW from vddd against 0.1156 mW before, and 0.4285 mW in all against 0.4207 mW.

## Reset pulse that no flip-flop saw
- Symptom: in the first run of the logic bench every output stayed X, with rst_n low from time 0 and released before the first clock edge.
- Cause: a variable initialised in its declaration starts at that value without an event, so no `negedge rst_n` occurred, and no clock edge came while rst_n was low.
- Fix: the benches start rst_n high and assert it after time 0. In the column decks d_cosim passes the operating point's low rst_n to Icarus as a change, so the logic resets there.

## Detailed routing stuck on met3 spacing at the core edge
- Symptom: the first run of flow/run.sh kept four met3 spacing violations between VDD and the pins d[5], d[4], rstw and code[1] through 20 stubborn-tile iterations of detailed routing.
- Cause: with the default core margin of about 1.2 um, the pins on met3 sat at the die edge beside the via stack of the met4 stripe at the core's right edge.
- Fix: CORE_MARGIN of 4 um in flow/config.mk. Detailed routing then ends with no violations.

## SAR register decoded the cycle count in half a cycle
- Symptom: after the tree, the paths from the frame counter to the SAR register missed setup by 1.23 ns at the slow Liberty corner, and repair_timing recovered almost none of it.
- Cause: the register is taken on the falling edge but decoded `cycle`, which changes on the rising edge, through four gates, with a set flop's 1.5 ns clock-to-output in front.
- Fix: rtl/sar_logic.sv decodes the trial, the decision, the first trial, the clear and the enable from `next` on the rising edge, so the SAR register sees a flop and a multiplexer in its half cycle. The reset values are the decode of cycle 15, so the outputs are unchanged. An Icarus run of the old and new logic side by side (200,000 checks half a cycle apart, random decisions and random reset pulses, testbench not kept) found no difference.

## Trial code late at the CDAC
- Symptom: flow/run.sh gives -0.53 ns of setup slack on d[5] at the slow Liberty corner, which is also the worst path of the logic. The other d ports miss by 0.28 to 0.45 ns and en by 0.22 ns.
- Cause: the comparator and the CDAC are clocked from the net that drives clk, so the logic's clock tree sits in the low half. From the falling edge at clk, d[5] takes 0.73 ns of tree (two levels of clkbuf_16, which TritonCTS builds for 35 sinks whatever its clustering options), 1.0 ns of dfrtn_1 clock-to-output and 0.41 ns of buf_12 into 90 fF, all with the 5% derate. That is 2.15 ns, where the plan allowed 1.43.
- First fix, partial: the CDAC's share of the low half is 1.5 ns instead of 1.7, because bench cdac_settling settles the largest trial step (MSB up) to 0.15 LSB in 1.47 ns at ss_cold, 1.26 at tt and 1.13 at ff_hot. Faster select drivers did not help, because after the first 0.3 ns the settling follows vrefp's recovery through its 100 Ohm (77 mV of droop, about 0.35 ns time constant). Doubling the last select inverters gave 1.57 ns at ss_cold. Doubling every select stage gave 1.42 ns, but it doubled the load on d[5] and the edge reached the CDAC 80 ps later, so d[5] settled no earlier. That left 0.53 ns.
- Fix: the comparator is clocked from the logic's tree. sar_logic passes clk on as clk_cmp, the tree builder drives that port from a leaf, and flow/constraint.sdc times the CDAC's 1.5 ns and the comparator's 2.0 ns from clk_cmp as a generated clock, one corner a session, so the tree is spent on both edges alike. The decision now enters the SAR register's logic at its end (dec chooses between two outcomes formed from registered signals), and dfrtn_1 is kept out of synthesis, so the register is rising-edge dfrtp flip-flops behind inverters of their own (0.92 ns clock-to-output and 0.36 ns setup at the slow corner, against 1.0 and 0.46). Bench flow gives +0.084 ns of setup slack (dec into d[1]) and +0.096 ns on d[5]. The steps one at a time are in doc/attempts.md.

## Switch resistance bench drove the row from about 1.0 V
- Symptom: bench switches gave the charge and transfer switches, both 0.84 um, resistances up to 1.8 times apart, and its figures agreed with the model's DC sweep of the same row only at 1.0 V (ff_hot at 1.5 V: 2.7 kOhm against 6.2 kOhm).
- Cause: the deck set the row's input with `ein in 0 level 0 1.0 10m`. ngspice reads the numbers after the controlling nodes as polynomial coefficients, so the input sat at 1.0 V plus 1% of the level while the summing node swept 0.5 to 1.5 V, and the figures were large-signal ratios.
- Fix: the 10 mV is a source of its own in series with a unity E source. The corrected worst over 0.5 to 1.5 V (`signoff sim signoff/luzsum.toml switches`, schematic) is 9.79, 28.04 and 6.39 kOhm for the charge switch and 9.80, 27.76 and 6.38 kOhm for the transfer switch at tt, ss_cold and ff_hot, peaking near 0.85 V at ss_cold. The charge switch is therefore further over the plan's 20 kOhm at ss_cold than recorded, and the model's characterisation on the extracted core gives the same figures.

## Model ran one vector ahead
- Symptom: the first Icarus run of the model printed, for each frame, the code of the next frame's vector.
- Cause: reset takes track from unknown to 0, which `@(negedge track)` sees as a fall, so the testbench handed over a second vector at time 0. The windows' falls at reset would likewise have run a charge or transfer phase.
- Fix: the model ends a phase only on the fall of a window it has seen high, and the testbench hands over vectors only after the first frame has started. pytest compares the model's codes and summing node frame by frame with the Python copy of its equations.

## Capacitance probe expanded three cores
- Symptom: the model's capacitance deck took 28 s of CPU, more than the three-frame transient of the whole column without its logic.
- Cause: the deck held one extracted core for each probe configuration, and ngspice's subcircuit and parameter expansion grows faster than the netlist (2.4 s for one core, 32 s for three).
- Fix: one core, with the probe currents, weights and phi1 changed by `alter` between three AC runs, which costs one expansion. The deck now takes about 7 s of CPU at tt.

## Capacitance probe returned its current through the reference
- Symptom: the first capacitance deck gave row-node parasitics of -67 fF.
- Cause: the 1 kOhm input resistors went to the vcm pin, which sits behind 100 Ohm, so the 16 probe currents added on it and each input read about 4 kV.
- Fix: the input resistors and the summing node's 1 MOhm go to the ideal side of the vcm source, as in the core bench.

## Model's frames deck clocked apart from its windows
- Symptom: doc/model.md says that the frames deck drives the phase generator with windows 0.95 ns after each clock edge, but in the deck they changed about 5 ns after a rising edge.
- Cause: the deck's clock started at a literal 10 ns, kept from before the reset synchroniser, while its windows follow frame 0 at 14.05 ns from luzsum/directed.py.
- Fix: the clock takes clock_start and clock_edge from the stimulus that the deck includes, as bench/column_fixture.sp does. At tt the phases measure 22.894 and 22.897 ns (22.863 and 22.875 before; the column bench reads 22.879 and 22.884), the buffer error at 0.78 V is 3.66 mV (3.23 before), model_agreement stays at 1 LSB, and the model's own code error on the directed set is 0.50 LSB (0.55 before) (`signoff sim signoff/luzsum.toml model --corner tt`, extracted core, 2026-12-20). The linearity record was rerun with the corrected parameters.

## Buffer offset spread over the corners
- Symptom: the model's INL centre sat at -0.06, +0.56 and -0.69 LSB at tt, ss_cold and ff_hot (doc/linearity.md before the gain unit), and the directed set read 1.11 and 1.06 LSB at ss_cold and ff_hot.
- Cause: in unity feedback the five-transistor OTA settles about (Vmirror - V)/A from its input, with A near 80 at every corner, and supply and threshold move the mirror node from 0.76 V at ss_cold to 1.45 V at ff_hot. That is 8.5 mV of spread at the output. Resizing the mirror or the tail moved every corner alike (doc/attempts.md, attempt 5).
- Fix: the CDAC's gain unit (g = 0.8) samples the buffer with the units and returns to the buffer's mirror node for the conversion, so with g/64 = 1/A it cancels both the follower's gain loss and this offset. The directed set reads 0.548, 0.620 and 0.529 LSB (bench column, extracted core, 2026-12-21).

## Gain unit slowed the CDAC's settling
- Symptom: with the gain unit, bench cdac_settling at ss_cold went from 1.471 to 1.474 ns.
- Cause: the gain unit lowers alpha by about 1%, so the 0.15 LSB band at the top plate is that much tighter, while the waveform in volts is unchanged.
- Fix: the MSB's last select inverters are 1.5 times its other drivers, which gives 1.453 ns without loading d5. Scaling every MSB driver by 25% gave the same but loaded d5, whose setup slack in the flow is 0.096 ns.

## Gain unit's return switch above its well
- Symptom: the gain unit's vcm-side pfet, copied from a unit's reference switch with its well on vrefp, would have had its source 0.2 V above its well at ff_hot once it returned to the buffer's mirror node (1.45 V).
- Cause: the bits' pfet wells sit on vrefp, the highest level their bottom plates take, and the mirror node lies above vrefp at ff_hot.
- Fix: that one pfet has its well on vdda.

## All-weights MAC error read 0 without an all-weights frame
- Symptom: a set of frames that held no frame with every weight set printed all_weights_mac_error as met at 0%.
- Cause: luzsum/column.py took the worst of an empty list with a default of 0.0.
- Fix: the measurement fails with a plain message when no frame after the discarded one sets every weight, with a pytest case.

## Characterisation kept its own copies of the bench circuits
- Symptom: luzsum/characterise.py wrote its own switch, capacitance and comparator decks, so a change to a bench would not have reached the model. The copies had drifted (an ideal enable drive where the bench has 1 kOhm, 1 MOhm on the summing node during the input probes where the bench has 1e12).
- Cause: the decks were written beside the benches rather than from them.
- Fix: the row drive, the core's load and probes and the comparator's column case are each held once in bench/ (row_drive.sp, core_load.sp, comparator_column.sp) and included by both. The switches, comparator and core benches and model_fit at tt printed the same figures before and after, and no model parameter moved in its ten printed digits.

## ngspice's rusage gave elapsed time
- Symptom: `rusage` in a deck with `shell sleep 2` printed 3.28 s where the process had used 0.76 s of CPU.
- Cause: in this ngspice build rusage reports elapsed time.
- Fix: the core, column and power decks end by copying ngspice's own /proc stat line into their run folder, and luzsum/cpu.py reads user and system time from it.

## Device bypass changed codes
- Symptom: `option bypass=1` cut an offset step's CPU by about 10%, but in the column bench at tt it changed the codes of three frames by one and moved the summing node by up to 0.18 mV.
- Cause: bypassed devices keep their last currents while their terminals move by less than the tolerance, which is coarser than the decisions need.
- Fix: not used. The savings come from the searches and from a 0.5 ns largest step in the column bench, which left every code and phase width as it was and the summing node within 22 uV.

## make test over its CPU budget
- Symptom: make test took 106 to 176.5 CPU-minutes of the same commit, against 80 scaled CPU-minutes before four more blocks are extracted into every column bench.
- Cause: the offset search spent four steps a sample and the ripple search 33 a corner, each step one ngspice process of about half a CPU-minute, while most turns lay within a grid step or two of a known place.
- Fix: the offset search starts at each corner's expected transition and steps outward on its own 5/16 LSB grid, and the ripple searches start at expected thresholds and shifts on the 1/16 LSB grid, both within the same spans. The expected places are kept in one table each and cost only steps when stale. Six offset samples took 13 steps against 25 with identical results, and the ripple bench at tt 12 steps against 33 with the same table.

## CDAC references settled slowly at ss_cold
- Symptom: the CDAC schematic settled its largest step in 1.45 ns at ss_cold (1.47 ns with 0.4 fF a unit of island load), against 1.3 ns needed before drawing. With 1 Ohm references in place of the 100 Ohm sources it settled in 0.62 ns.
- Cause: each reference switch was a full transmission gate. At ss_cold the nfet to vrefp and the pfet to vrefn are nearly off, but their gate charge and junctions still landed on the references, which then recovered through 100 Ohm.
- Fix: one switch per reference, a pfet to vrefp (1.68/0.35 um a unit) and an nfet to vrefn, and no seln inverter. The schematic with the island load settles in 0.92 / 1.17 / 0.83 ns at tt / ss_cold / ff_hot (bench cdac_settling, `--schematic --at island=0.4`, 2026-12-21).

## Drawn replica not held at the MSB trial
- Symptom: in the first extracted CDAC the replica's bottom plate rose 45 mV at the MSB trial even with ideal references.
- Cause: the replica's vrefn switch gate was still at 0.97 V 4 ns after the sample, because a unit NOR drove 97 um of gate and its wiring.
- Fix: the replica's select drivers scale with its units (s = 8 and 2).

## Drawn bottom plates released late
- Symptom: drawn, bot_on fell 3 ns after track, and the small bits' bottom plates were still 40 mV off at the MSB trial.
- Cause: the minimum-size delay stages each carried about 14 fF of wiring.
- Fix: 1/2 um delay stages and the bot_on and bot_on_b drivers doubled.

## Dummy bottom plate kicked while sampling
- Symptom: drawn, the dummy unit's bottom plate was pushed to 1.5 V before bot_on fell, a sampling error.
- Cause: its track ran beside bot_on_b with 28 fF of coupling.
- Fix: the switch tracks on a 1 um pitch with vss shields between groups, which left 0.98 fF.

## Top plate coupled to the replica
- Symptom: the first drawing coupled top and replica by 45 fF.
- Cause: both tracks ran to port labels at the west end of the device row.
- Fix: each array's plate leaves right over its own reset switch and is labelled on met4 there.

## Drawn phase generator lengthened the dead time
- Symptom: the extracted phase generator gave dead times of 2.67 / 4.09 / 2.02 ns at tt / ss_cold / ff_hot against 2.07 / 3.13 / 1.56 ns on the schematic, and phi1 fell to 20.67 ns at ss_cold.
- Cause: each delay node carries 1.7 to 2.6 fF of wiring beside 2 to 12 fF of gate, and the long-channel stages drive it with their full length.
- Fix: the delay stages shortened from 2.2 / 1.3 um (n / p) to 1.9 / 1.1 um in the schematic and the drawing. Drawn, the dead time is 2.07 / 3.20 / 1.54 ns and phi1 22.78 / 21.58 / 23.34 ns (bench phase_generator, extracted, build/int_pg, 2026-12-21).

## Buffer dummies kept by LVS
- Symptom: LVS counted the buffer's end dummies as extra devices.
- Cause: netgen drops a dummy only when its gate, drain and source are one net, and their gates were on vss or vdda.
- Fix: each dummy's gate is tied to its end contact's net, and the mirror's ends sit at vdda.

## Phase generator delay nodes crossed the strip
- Symptom: the first drawn phase generator gave a 6.01 ns dead time at tt.
- Cause: every nfet sat in one half of each strip and every pfet in the other, so each delay node crossed the strip with 13 to 15 fF of wiring.
- Fix: each inverter's nfet under its pfet, and the delay chain one inverter a column in signal order.

## Buffer input raised the summing node's Cp
- Symptom: with the drawn buffer the core's Cp / Cx rose from 19.994 to 20.100 at tt (0.53%).
- Cause: the buffer's input wiring adds 3.9 fF to the summing node.
- Fix: the summing plate retrimmed from 40 x 75 to 40 x 73.9 um, which gives 19.997 at tt (bench core with the extracted buffer, build/int_core_tt, 2026-12-21).

## Comparator bench passed a comparator that never decided
- Symptom: with the first drawn comparator, a run with no decision printed a delay of 0 ns, which passes the row, and at ss_cold a late edge printed 7502 ns.
- Cause: the delay started at 0 and was only raised, and the settle point was taken from whatever sample came last.
- Fix: a decision counts only if dec is at its old level when the clock crosses mid-supply and at its new level when the 3.1 ns window closes; anything else reads 1 us, so the row fails. tests/test_comparator_decision.py runs the deck's own control code on stand-in waveforms.

## Drawn comparator too slow
- Symptom: the first drawn comparator decided in 2.44 ns at tt and not at all within 3.1 ns at ss_cold, against 1.31 / 1.75 ns on the schematic.
- Cause: 3 to 11 fF of wiring on every internal node. With a 1 um tail, the tail current set the pace of the drains and the latch, and no single net's wiring removed in a scratch deck closed the gap.
- Fix: tail 2.5 um, clock gate three times, latch lengths 0.2 / 0.15 um, wider set pfets, SR latch and output. Drawn it decides in 1.31 / 1.82 / 1.08 ns (bench comparator of signoff/comparator.toml, 2026-12-21). The wider tail doubles the column offset on the schematic (-1.34 / -2.12 / -1.43 mV against -0.69 / -1.14 / -0.76 mV).

## CDAC bottom-plate wiring slowed the drawn settling
- Symptom: the first drawn CDAC settled in 1.44 ns at ss_cold against 1.17 ns on the schematic with its island load, and put 134 fF of wiring on vin.
- Cause: the device row was 505 um long against two 55 um arrays, so the small bits' switches sat up to 200 um from their islands, and met1 stubs ran side by side up through the track band. Without any wiring the extracted CDAC settled in 1.04 ns.
- Fix: the bit slices in a row above the main array with the MSB at its centre, the plate switches, timing and replica below, vin and the selects next to the plates, and the MSB's lines joined on a collector beyond the array. Drawn it settles in 1.17 / 1.36 / 1.08 ns with 108 fF on vin (bench cdac_settling, signoff/cdac.toml, 2026-12-21).

## LSB step short at the characterisation's read instant
- Symptom: with the drawn CDAC, bench model_fit read g = 5.37 units where 0.8 are drawn, and model_code_error rose to 3.06 LSB at tt.
- Cause: alpha was read from the LSB's step beside the MSB trial, and the drawn LSB had 6% of its step left at the read instant. g is 64 (slope / alpha - 1), so that error grew 64 times.
- Fix: alpha is read from bit 4's step (sixteen LSB). The same run then reads g = 0.81 and alpha = 0.885 at tt (build/int_fit_tt2).

## Drawn comparator offset
- Symptom: the resized drawn comparator read +3.14 / +2.74 / +3.62 mV of offset at tt / ss_cold / ff_hot with plain inputs, against under 0.02 mV on the schematic.
- Cause: wiring, not devices (with every coupling of a paired net averaged with its mirror the extracted netlist read +0.01 mV). The latchn stub ran beside the gated stub to its far track while latchp's stopped short (0.68 against 0.41 fF to gated, which rises as the decision starts), and the ABBA pair put both end units on inp, whose stubs faced the dummies and the open field (0.2 fF more to vss on inp and drainp).
- Fix: only the latch stubs beside a gated stub run to the farther latch track, and the pair is ABBA BAAB in 3 um fingers, so each side has one end unit. Drawn it reads +0.18 mV at every corner and decides in 1.34 / 1.86 / 1.11 ns (signoff/comparator.toml, build/comparator3_signoff, 2026-12-21).

## Planted buffer faults went uncaught once the buffer was drawn
- Symptom: in `bash .ci/run` at bd2b265, signoff/luzsum.toml ended SIGNOFF FAIL on its faults: neither buffer_inputs_swapped nor buffer_mirror_standard_vt made its row fail.
- Cause: both patches changed only spice/buffer.sp, while every column bench simulates the buffer as extracted from layout/buffer.py, so the faulted schematic was never simulated.
- Fix: each patch makes the same slip in layout/buffer.py (inputs swapped on the pair's gates, the mirror drawn without lvtn) and in the schematic, and the faults rebuild with make. On patched copies at tt the swapped inputs read a phase margin of -761,143 deg (bench buffer) and the standard-threshold mirror a model code error of 6.94 LSB (bench model_fit).
