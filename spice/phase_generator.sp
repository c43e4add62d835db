.subckt phase_generator clk win1 win2 rstw clkout phi1 phi2 rstc rstcb rstf rstfb vdda vss

* CLOCK BUFFER
xmck1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 4 fF on the 50 Ohm clock line
xmck1p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ p twice n for equal edges
xmck2n clkout clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ fanout 2 into 25 fF of logic and comparator, short delay
xmck2p clkout clkb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ p twice n for equal edges

* PHASE 1 DELAY
* Each phase is its window ANDed with a copy delayed by about 2 ns, so it rises
* late and falls with the window. Long channels keep the delay within 1.5 to 3.2 ns
* over the corners.
xm1an win1b win1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, drives one long inverter
xm1ap win1b win1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ p twice n
xm1bn win1d1 win1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, sets the delay of the falling window only
xm1bp win1d1 win1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, first half of the dead time
xm1cn win1d2 win1d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, second half of the dead time
xm1cp win1d2 win1d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, sets the delay of the falling window only
xm1dn win1dly win1d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, squares up the slow chain output
xm1dp win1dly win1d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ p twice n

* PHASE 1 GATE
xm1en phi1n win1dly phi1s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ late input at the top of the stack
xm1fn phi1s win1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ stack of two at twice the inverter width
xm1ep phi1n win1dly vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls up alone, so as wide as the stack
xm1fp phi1n win1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ends the phase as soon as the window falls
xm1gn phi1m phi1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fans out to the phi1, rstf and rstfb drivers
xm1gp phi1m phi1n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ p twice n

* PHI1 DRIVER
xm1hn phi1x phi1m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ taper of about 4 to the output stage
xm1hp phi1x phi1m vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ p twice n
xm1in phi1 phi1x vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 16 gate inputs and 150 fF of wire in 150 ps
xm1ip phi1 phi1x vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ p three times n, rise under 210 ps at ss_cold

* FINE RESET DRIVER
xm1jn rstfx phi1m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1   $ wider than the taper needs, to cut the rstf to rstfb skew
xm1jp rstfx phi1m vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62   $ p twice n
xm1kn rstf rstfx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8 um switch gate and 50 fF of wire
xm1kp rstf rstfx vdda vdda sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.58 ps=11.58   $ p near three times n for equal edges
xm1ln rstfb phi1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8 um switch gate and 50 fF of wire
xm1lp rstfb phi1m vdda vdda sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.58 ps=11.58   $ p near three times n for equal edges

* PHASE 2 DELAY
xm2an win2b win2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, drives one long inverter
xm2ap win2b win2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ p twice n
xm2bn win2d1 win2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, sets the delay of the falling window only
xm2bp win2d1 win2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, first half of the dead time
xm2cn win2d2 win2d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, second half of the dead time
xm2cp win2d2 win2d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, sets the delay of the falling window only
xm2dn win2dly win2d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, squares up the slow chain output
xm2dp win2dly win2d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ p twice n

* PHASE 2 GATE
xm2en phi2n win2dly phi2s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ late input at the top of the stack
xm2fn phi2s win2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ stack of two at twice the inverter width
xm2ep phi2n win2dly vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls up alone, so as wide as the stack
xm2fp phi2n win2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ends the phase as soon as the window falls
xm2gn phi2m phi2n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ taper of about 4, no reset drivers on this phase
xm2gp phi2m phi2n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ p twice n

* PHI2 DRIVER
xm2hn phi2x phi2m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ taper of about 4 to the output stage
xm2hp phi2x phi2m vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ p twice n
xm2in phi2 phi2x vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 16 gate inputs and 150 fF of wire in 150 ps
xm2ip phi2 phi2x vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ p three times n, rise under 210 ps at ss_cold

* COARSE RESET DRIVER
xm3an rstwb rstw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ drives rstc and the rstcb predriver, 4 fF on the logic output
xm3ap rstwb rstw vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ p twice n
xm3bn rstc rstwb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ 20 um switch gate and 50 fF of wire
xm3bp rstc rstwb vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ p near three times n for equal edges
xm3cn rstcx rstwb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ taper of about 4 to the output stage
xm3cp rstcx rstwb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ p twice n
xm3dn rstcb rstcx vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ 20 um switch gate and 50 fF of wire
xm3dp rstcb rstcx vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ p near three times n for equal edges

.ends phase_generator
