.subckt comparator inp inn clk en dec vdda vss

* CLOCK GATE
xnandn1 gatedb clk nandmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives one inverter only
xnandn2 nandmid en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives one inverter only
xnandp1 gatedb clk vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives one inverter only
xnandp2 gatedb en vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives one inverter only
xgaten gated gatedb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ releases the tail and precharge
xgatep gated gatedb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ fast rise on the tail and six reset gates

* TAIL
* A wider tail draws its channel charge from top and replica sooner, and the reference
* bounce that causes reads as offset in the column (schematic, ss_cold: -2.1 mV at
* 2.5 um, -1.1 mV at 1 um). 2.5 um is kept because the drawn comparator still took
* 2.5 ns at ss_cold at 1 um with the latch, SR latch and clock gate sized for their wiring.
xtail tail gated vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 2 mV decided in 1.82 ns at ss_cold, drawn
* The tail is precharged in reset to hold the pair off. The gate then shows about 34 fF
* to the CDAC instead of about 95 fF, and every decision starts from the same state.
xtailreset tail gated vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum: the tail charges within the low half

* INPUT PAIR
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 24 um2: 0.97 mV pair sigma; wide W/L for gm/I
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 24 um2: 0.97 mV pair sigma; wide W/L for gm/I

* LATCH
xlatchn1 latchn latchp drainp vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ short for regeneration, about 0.85 mV input-referred sigma by area
xlatchn2 latchp latchn drainn vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ short for regeneration, about 0.85 mV input-referred sigma by area
xlatchp1 latchn latchp vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ acts after full gain, small offset
xlatchp2 latchp latchn vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ acts after full gain, small offset

* RESET
xresetdp drainp gated vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum: settles within the low half
xresetdn drainn gated vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum: settles within the low half
xresetln latchn gated vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum: settles within the low half
xresetlp latchp gated vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum: settles within the low half

* SR LATCH
* The SR latch sits behind inverters. Driven straight from the latch nodes, its gates
* loaded them according to its own state, and a 2 mV input repeated the last decision.
xsetpn setp latchn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same small load on both latch nodes
xsetpp setp latchn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wide pfet fires early on a falling latch node
xsetnn setn latchp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same small load on both latch nodes
xsetnp setn latchp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wide pfet fires early on a falling latch node
xholdn1 hold setn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NOR pair, sized for the drawn hold and holdb wiring
xholdn2 hold holdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NOR pair, sized for the drawn hold and holdb wiring
xholdp1 holdmid setn vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pfets twice the nfet width
xholdp2 hold holdb holdmid vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pfets twice the nfet width
xholdbn1 holdb setp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NOR pair, sized for the drawn hold and holdb wiring
xholdbn2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NOR pair, sized for the drawn hold and holdb wiring
xholdbp1 holdbmid setp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pfets twice the nfet width
xholdbp2 holdb hold holdbmid vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pfets twice the nfet width

* OUTPUT BUFFER
xdecn dec holdb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ drives the 5 fF logic input and the dec track
xdecp dec holdb vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ drives the 5 fF logic input and the dec track

.ends comparator
