.subckt buffer inp inn out ibias vdda vss mirror

* BIAS
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ low Vdsat, so the tail stays saturated on 0.14 V (0.78 V input, ss)
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=7   $ 65 uA tail, sets the unity-gain frequency near 45 MHz

* INPUT PAIR
* The pair's gate capacitance is part of the summing node's matched parasitic, so it
* stays at 24/2 um. A 24/3 um pair gave 5 dB more gain but moved the MAC error
* from 0.21 to 0.56% at ss_cold.
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 48 um2 for offset
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ matched to xm1

* MIRROR
* L = 2 um buys 1 to 2 dB and still settles within the sample window. A 3 um mirror
* with a 24/3 um pair put the mirror pole below the crossing, and the output was
* still 5 to 9 mV off at the sample instant.
xm3 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 ad=12.47 as=12.47 pd=86.58 ps=86.58   $ 86 um2, low Vsg keeps xm1 saturated at 1.22 V
xm4 out mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=43 l=2 ad=12.47 as=12.47 pd=86.58 ps=86.58   $ matched to xm3

.ends buffer
