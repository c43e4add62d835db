Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reviewers who worked concrete cases by hand. A second review of the plan followed, and its cases are entered below it as S1 and S2. The first cut and the revised plan were then reviewed again, which gave R12 to R18. A later change of the architecture, the comparator's clock taken from the logic's tree, was worked through against the same timing cases and is entered as A1. A third review, of the built specification and of the plan for the drawn readout and the 3-bit mode, gave R19 to R25, and each of its rows whose part is not yet built names the part that will cover it. Every fix of a built part is in the circuits, logic or benches named here, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-threshold transmission gates at ss, 1.62 V, -20 C barely conduct near 0.9 V (about 390 kOhm), so the reset cannot return the summing node from 0.78 V within a frame.
     - blocking
     - Every switch that passes 0.75 to 1.25 V is a pair of nfet_01v8_lvt and pfet_01v8_lvt. The reset has a wide coarse gate closed from the sample instant and a narrower fine gate that opens with phi1.
     - ``make blocks`` (bench ``switches``: charge and transfer switch resistance from 0.5 to 1.5 V at every corner); the directed set's jumps between codes 60 and 3 in the column bench.
   * - R2
     - A pfet_01v8 mirror at ss_cold pushes the buffer's input pair into triode above about 0.95 V, so a 1.22 V summing node reads near code 32.
     - blocking
     - The mirror is pfet_01v8_lvt at low overdrive; the loop gain must be at least 46 dB at each input level.
     - Bench ``buffer`` at 0.78, 1.0 and 1.22 V at every corner and at -20 C and 100 C (row buffer_phase_margin, gain printed).
   * - R3
     - The comparator's input pair draws charge when clocked, and the CDAC top plate floats while vcm is stiff, so the top plate alone sags during each decision (about 2.7 LSB of offset).
     - blocking
     - A replica capacitance on the comparator's reference input, sampled to vcm and opened with the top plate.
     - Bench ``comparator`` in ``make blocks`` (floating 600 fF on one input, the replica on the other, offset and kickback printed at every corner); the offset row.
   * - R4
     - The channel charge of a minimum gate varies with the signal; at ff_hot the transfer switches alone leave about 0.5% of full scale, and the charge switches add more.
     - blocking
     - Switch resistance set by settling only, minimum LVT switches, half-size dummies on the summing side, parasitics of the row and summing nodes kept in ratio. See S1 for the bottom-plate sampling that this fix first carried.
     - ``make sweep`` (MAC error against each switch width, recorded in doc/sweep/); the mac_error row at every corner.
   * - R5
     - Rerunning a transient in one ngspice process reinitialises the Icarus library, which holds unique symbols and is never unloaded.
     - blocking
     - Every deck with the logic in d_cosim runs one transient. The offset search is a command bench with one process for each bisection step and one model header for all its steps.
     - Benches ``column``, ``ripple`` and ``offset`` as built. The first mismatch sample of the offset bench repeats its last step and fails unless the decision is the same.
   * - R6
     - A falling-edge flip-flop's clock-to-output at the slow Liberty leaves the CDAC 1.7 to 2.2 ns of the low clock half, not 3 ns.
     - blocking
     - The logic in d_cosim carries 0.9 ns of clock-to-output at every corner. Bench cdac_settling settles the largest trial step to 0.15 LSB in 1.47 ns at ss_cold, so the flow gives the CDAC 1.5 ns of the low half. With the comparator clocked ahead of the logic's clock tree, the flow missed setup on d[5] by 0.53 ns. The comparator is now clocked from that tree (A1), and bench ``flow`` gives +0.084 ns of setup slack at the slow Liberty corner (five attempts in doc/attempts.md).
     - spice/sar_logic_cosim.sp (d_cosim delay of 0.45 ns each way); the column bench at ss_cold; bench ``flow`` (rows logic_setup_slack, logic_hold_slack, logic_routing); bench ``cdac_settling`` in ``make blocks``.
   * - R7
     - A 10 MHz square wave locked to the frame has two edges 50 ns apart, so one phase cannot stress every sensitive instant, and integer codes hide shifts under 1 LSB.
     - serious
     - Bench ``ripple`` bisects the thresholds of three levels (codes 4, 32 and 60) on a 1/16 LSB grid, one short process a step, without the square wave and with its rising edge 50 ns after the frame start. The shift of each threshold is the figure (R13).
     - Bench ``ripple`` (row supply_ripple) at every corner; ``make ripple-phases`` (doc/ripple_phases/, every corner) and ``make ripple-edges`` (doc/ripple_phases/edges.txt, thresholds bisected with the edge at 50 and 56.25 ns), kept as records.
   * - R8
     - The CDAC truncates, but the budget assumed rounding, so one weight at 1.5 V (x = 35.05) read as code 33 was 2.05 LSB from x.
     - serious
     - One ideal transfer for every bench and the model (luzsum/transfer.py). Code k covers x from k to k + 1, and the code error is measured from the bin centre.
     - tests/test_column_measure.py (both transfer edges, codes 33, 34 and 36 on x = 35.05); the code_error row.
   * - R9
     - If the CDAC rejoins the buffer as phi1 ends, the buffer's kick moves the summing node while the reset opens, by 0.05 to 0.12% with a sign set by the previous code.
     - serious
     - Tracking starts in cycle 1, while the coarse reset (closed until the end of cycle 2) and the fine reset hold the node. The first frame after reset is discarded.
     - The directed set's mixed vector after code 60 and after code 3, at every corner (column bench).
   * - R10
     - With the kit's matching constants, a 16 um2 LVT pair alone exceeds the buffer's offset share, and the column's three sigma nears 2 LSB.
     - serious
     - Buffer input pair at least 40 um2, LVT mirror at least 64 um2, comparator pair at least 24 um2.
     - The offset row (30 fixed-seed samples).
   * - R11
     - The plan's ceilings add to about 131 CPU-minutes, half of it in the offset bisection.
     - serious
     - Each offset step runs from reset to the MSB decision of the first frame (about 82 ns with the reset synchroniser), which alone places the 31/32 transition. Reset leaves the array in the state that ends every frame, with the CDAC's previous code at 0.
     - The CI log's time, recorded in the README.
   * - S1
     - All 16 weights set at ff_hot: the bottom-plate switch opens while the input still drives the top plate, so the charge it freezes on the bottom plate reappears on the top plate, which alone is shared. About 0.4% of full scale was unbudgeted.
     - serious
     - The row capacitors' bottom plates are tied to vss and phi1e is gone. The charge switch's injection stays on the row node and is budgeted in full.
     - The project's row all_weights_mac_error (column bench, the frames with all 16 weights set) at every corner; ``make sweep`` for the charge switch's share.
   * - S2
     - The input timing allowed a step 3 ns before phi1 ends; with 21 ns of (1 kOhm + Ron) x 100 fF the capacitors stay 0.24 V short, an error of 24% of full scale.
     - serious
     - Inputs must be settled by the start of cycle 0 and held until cycle 9.
     - The column bench moves every input 1.5 ns before its frame starts, the latest time the port table allows, so the mac_error row at every corner holds this case.
   * - R12
     - At ss_cold the summing node was within 0.21% of ideal while codes read 1 to 1.6 LSB low. The buffer sat 2 to 5 mV under the summing node, and the comparator's kick moved top and replica apart by 3 to 7 mV, so a top plate 4.7 mV below the replica was decided above it.
     - serious
     - Comparator tail 1.0 um, CDAC reference switches twice the input switch, six replica units on vrefp, buffer mirror 43/2 um, CDAC pfet wells on vrefp. The project's stretch row code_error_margin (at most 1 LSB at every corner) is printed. It is met at tt and missed at ss_cold (1.11 LSB) and ff_hot (1.06 LSB) after three recorded attempts (doc/attempts.md), so it stays in signoff/pending.
     - Bench ``column`` at every corner (rows code_error and code_error_margin); bench ``comparator`` in ``make blocks``, whose second case feeds the comparator through the CDAC and the replica array and prints the in-circuit offset and kick; ``make mismatch`` (doc/mismatch.md).
   * - R13
     - The ripple figure averaged codes over positions 0.25 LSB apart, while the phase sweep showed about 1 LSB of analog disturbance at the sample instant, so the 1 LSB limit was undecided.
     - serious
     - Bench ``ripple`` finds the thresholds of codes 4, 32 and 60 with and without the square wave rising at 50 ns, one short process a step, on a 1/16 LSB grid. The phase sweep put that edge level with one at 56.25 ns, and both bisected at every corner showed the 50 ns edge moving every threshold at least as far. The CDAC pfet wells moved to vrefp, which cut the supply's step on the buffer output from 10.3 to 2.7 mV at ss_cold.
     - Bench ``ripple`` at every corner (row supply_ripple); ``make ripple-phases`` rerun on the final circuits (doc/ripple_phases/, run at commit fe3ec25 with the comparator clocked through the logic; at ss_cold it puts 43.75 ns 0.003 LSB of disturbance above 50 ns, far under the bench's 1/16 LSB grid, so the bench keeps the 50 ns edge); ``make ripple-edges`` (doc/ripple_phases/edges.txt, 0.31 / 0.56 / 0.38 LSB at 50 ns against 0.13 / 0.19 / 0.19 LSB at 56.25 ns).
   * - R14
     - The offset search worked within 2.5 LSB of the ideal transition without checking its bracket, so a larger offset read as 2.34 LSB. The first-frame read had never been compared with a later frame.
     - serious
     - The search starts at the ideal transition and steps outward, 1.25 and then 2.5 LSB, until the MSB decision changes, and fails if it does not change within 2.5 LSB. Every interval that it halves has opposite decisions at its ends (luzsum/search.py).
     - tests/test_offset_search.py and tests/test_search.py (transitions at plus and minus 2.6 and 7 LSB, a decision that never changes and a swapped sign fail); doc/offset_frames.md (frame 0 against frame 2 for five seeds, equal within 0.156 LSB).
   * - R15
     - The width sweep ran at tt only, could not run on the extracted core, and the chosen width sat in a steep minimum.
     - serious
     - ``make sweep`` lumps the extracted wiring loads of every row node and of the summing node into the schematic and sweeps at tt, ss_cold and ff_hot. With those loads the minimum moved from 1.5 to 0.84 um, and the core was redrawn at 0.84 um, which gave the lower worst corner on the extracted core (0.463% against 0.507%, bench core). The effective-load record then put the minimum at 1.1 um. A core drawn and retrimmed at 1.1 um read higher at every corner (0.487% against 0.462% at ff_hot, bench core), so 0.84 um stays (doc/attempts.md).
     - doc/sweep/ (the first cut's records and the extracted-load records); bench ``core`` at every corner.
   * - R16
     - A two-flop reset synchroniser moves frame 0 by two cycles, and the column, ripple and offset benches would read the wrong frames.
     - blocking
     - rst_n is released through a two-flop synchroniser in rtl/sar_logic.sv. The benches release it at 0.5 ns and start the clock at 1.5 ns, so frame 0 starts at 14.05 ns. luzsum/directed.py writes the reset, clock and frame times into every stimulus, and every deck takes its stop time and windows from them (``.csparam``, read as ``$&name``).
     - Bench ``column`` at tt gave the same 17 codes as before the synchroniser; two offset samples the same transitions; ripple steps read their bits after the decisions; tests/test_frame_timing.py (no literal stop time in any deck, frame 0 after the synchroniser); bench ``logic`` (reset test at ten release phases).
   * - R17
     - A buffer modelled as ``V A/(1+A) + Vos`` counts its error from 0 V and sits 1.4 to 2.2 LSB low, the comparator offset of the plain-capacitor bench misses the in-column kick, and Ron appears in no equation.
     - blocking
     - The model takes ``Vbuf = V + e(V)`` from closed-loop runs, Vcmp from the comparator fed through the CDAC and replica array, and Ron in the settling terms.
     - Bench ``model`` at tt (row model_agreement: 1 LSB, four frames one code apart); bench ``model_fit`` at every corner (row model_code_error); the fault tests/faults/buffer_mirror_standard_vt.patch, which fails model_code_error (7.9 LSB at tt, 32.9 at ss_cold); doc/model.md.
   * - R18
     - The added core configuration, model bench, flow and faults would bring make test near 200 CPU-minutes, about 100 minutes on a two-core machine.
     - serious
     - make test at most 180 CPU-minutes. The ripple and offset benches search in short processes from the expected turn outward (luzsum/search.py), each offset step stops 2.2 ns after the MSB decision with a 0.5 ns largest step, and the README records the CPU of the whole run and of each bench. make test in a clean clone took 108 CPU-minutes at commit af19d03 (226 before the searches changed), the ripple bench 32.8 of them and the offset bench 32.3, on a machine whose speed drifted by about 1.5 times between runs that day (153 CPU-minutes at commit 1225dd9).
     - The README's CPU record from ``make test`` in a clean clone.
   * - A1
     - Clocking the comparator from the logic's tree (clk_cmp) moves its edge about 0.96 ns later at the slow Liberty corner. The column benches pass clk_cmp straight on, so they do not show that the comparator's 2.0 ns now ends that much later in the high half, nor whether a trial code or enable launched on the falling edge could reach the comparator before clk_cmp falls.
     - serious
     - flow/constraint.sdc makes clk_cmp a generated clock on its port once the tree is built. dec's 2.0 ns and the CDAC's 1.5 ns count from it, d and en keep their check against its falling edge, and each Liberty corner is timed in a session of its own. The decision enters the SAR register's logic at its end, and the register uses rising-edge flip-flops behind inverters (dfrtn_1 kept out). The comparator's enable gate and the CDAC see the same edges as before, one tree later.
     - Bench ``flow`` (logic_setup_slack +0.084 ns, dec into d[1]; logic_hold_slack 0.160 ns; the falling-edge check is met by 0.234 ns on en at the fast corner); bench ``logic`` (clk_cmp follows clk at every check, and the reset test counts it among the outputs); the column, ripple and offset benches, whose comparator is clocked through sar_logic.
   * - R19
     - With mode3 low, the 3-bit hardware still loads the summing node. The 32 lower-bit transfer switches with their dummies (0.42 um, the kit's least, so not half-size) and the extension switch add about 26 fF to Cp, or about 100 fF if a dummy's channel stays on. That is 3.5 to 13.5% of the 740 fF against a ratio held to 1%, and at 100 fF the full-scale frame reads 1.2178 V against 1.2222 V, 0.99% of full scale at tt.
     - blocking
     - The lower bits' dummies are gated off while mode3 is low, and the summing plate gives the added Cp back. The 1-bit core then counts as redrawn, and every 1-bit row is rerun on it.
     - Not yet built. The 3-bit mode will be covered by the 1-bit rows on the redrawn core at every corner and by the core bench's ratio in both modes.
   * - R20
     - The lower bits' switches cannot scale below 0.42 um, so in 3-bit mode three switches a row inject onto 3.5 pF, 1.7 times the 1-bit charge per farad. A 25 fF unit has twice the edge share of a 100 fF unit, so with every node trimmed at tt the lower-bit nodes drift from b2's at ff_hot (+0.19% on a frame of lower bits alone), and the 3-bit budget sums to about 1.07%.
     - serious
     - Lower-bit transfer switches of 0.84 um with 0.42 um dummies and balanced NMOS and PMOS charge, lower-bit trims centred on their corner spread, and a 3-bit budget that closes at 0.6% on the schematic before drawing.
     - Not yet built. The 3-bit mode will be covered by mac_error_3b at every corner on the extracted core and by the core bench's ratio of every node at every corner.
   * - R21
     - An ideal that gated only Csum by mode3 gives 1.2917 V (x = 69.3) with mode3 low and every bit set at 1.5 V, where the circuit reads 1.2222 V. No bench set the lower-bit pins with mode3 low, so mode3 left out of the lower bits' gating would read 15.6% of full scale off and still pass.
     - serious
     - The ideal counts the lower bits only while mode3 is high, and every 1-bit bench drives the lower-bit pins high.
     - Not yet built. The 3-bit mode will be covered by the 1-bit rows with the lower-bit pins high and by a planted fault of the mode's gating.
   * - R22
     - cdac_settling is locked at 1.5 ns and the schematic reads 1.47 ns at ss_cold. Each drawn unit's met3 square adds about 0.4 fF to its bottom plate (13 fF on the MSB island), which the kit's MIM model does not hold, and the gain unit adds 0.6%, so the drawn CDAC would settle in 1.57 to 1.60 ns.
     - blocking
     - Before drawing, the schematic with the gain unit and 0.4 fF a unit on the bottom plates settles in 1.3 ns or less at ss_cold, and the CDAC's settling is recorded at ss, 1.62 V and 100 C with the crossed corners.
     - Bench ``cdac_settling`` with ``--schematic --at island=0.4`` (0.4 fF on every unit's bottom plate, 0.92 / 1.17 / 0.83 ns at tt / ss_cold / ff_hot after the reference switches became single devices, doc/attempts.md); row cdac_settling on the drawn CDAC alone at every corner (signoff/cdac.toml, 1.17 / 1.36 / 1.08 ns, build/cdac2_signoff, 2026-12-21); the crossed-corner record with the drawn blocks, which holds ss, 1.62 V, 100 C (doc/crossed_corners.md).
   * - R23
     - make test took 176.5 CPU-minutes on a slow day against 180. The drawn readout, four block configurations and the 3-bit rows with their model agreement bring it to at least 237. Each finger of a drawn switch extracts as a device of its own, so a CDAC drawn one switch per unit would carry about 800 devices where the schematic has about 60 multiplied ones.
     - blocking
     - A scaled budget (make test's CPU times 1.6 over the core bench's CPU at tt in the same run) of 80 CPU-minutes after the savings, 100 with the readout drawn and 110 with the 3-bit mode. Savings come before anything is added, the 3-bit frames share the 1-bit transients, each fault aims at the shortest bench, and every new part is a measured line. Each bit's CDAC switches are drawn as a few wide fingers.
     - The README's CPU record from ``make test`` with its scaled CPU. The drawn CDAC's switches are a few wide fingers a bit: its extraction holds 253 transistors against the schematic's 182 instances (1,082 with m), and the comparator's block configuration runs a decision deck of its own row alone (about 35 s a corner).
   * - R24
     - The directed set reads 1.11 LSB at ss_cold, but the model over 100,000 random frames reads 0.88 / 1.54 / 1.36 LSB at tt / ss_cold / ff_hot. The five-transistor buffer loses 1.1 / 1.7 / 0.6% of the swing from vcm and the readout's offset sits at -0.06 / +0.56 / -0.69 LSB, so with the mismatch record's 3 sigma on top a part at an outer corner misses 2 LSB on vectors that the directed set does not hold.
     - serious
     - A gain unit of g units in the CDAC, so that the conversion gain from the buffer output is (64 + g) / 64. The offset was traced to the buffer, whose output settles about (Vmirror - V)/A from its input, with the mirror node moving 0.69 V over the corners. The gain unit (g = 0.8, about 1/A in units of 64) therefore returns to the buffer's mirror node for the conversion, which cancels the gain loss and that offset together. The aim is a worst code error of at most 1.0 LSB over the model's random frames at every corner. The model takes g, measured at the corner by the comparator search with a second trial code, and the return level vreturn (doc/model.md).
     - ``make linearity`` at every corner (doc/linearity.md); the stretch row code_error_margin on the directed set; the mismatch record at ss_cold and ff_hot (doc/mismatch.md).
   * - R25
     - all_weights_mac_error_pct fell back to 0 when a vector set held no frame with every weight set, so a set of frames without one printed 'met: 0 %'. A figure that could not be measured passed.
     - serious
     - The column measurement fails with a plain message and exits non-zero when no frame after the discarded one sets every weight.
     - tests/test_column_measure.py (a vector set without such a frame fails, and the measurement exits non-zero).
   * - D1
     - The power, MAC error, supply wave and corner passages of the documents claimed more than their benches measured.
     - minor
     - Each passage states what its bench holds.
     - README.md, doc/datasheet.md and signoff/pending.
