* SUPPLIES AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdda 1
vwell well 0 {vdd}
vreference reference 0 1.0
rreference reference vcm 100

* CLOCK, ENABLE AND TRACK
vclock clocksource 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclock clocksource clk 50
venable enablesource 0 pulse(0 {vdd} 59.375n 1n 1n 36.5n 100n)
renable enablesource en 1k
vtrack tracksource 0 pulse(0 {vdd} 6.25n 100p 100p 49.9n 100n)
rtrack tracksource track 50
vtrackb trackbsource 0 pulse({vdd} 0 6.25n 100p 100p 49.9n 100n)
rtrackb trackbsource trackb 50

* TEST INPUT
vsearch searched vcm dc 0
vstep stepped searched pwl(0 0 100n 0 101n 4m 200n 4m 201n 0)

* TOP PLATE AND REPLICA
xtrackpn stepped track inp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackpp stepped trackb inp well sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop inp 0 sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xtracknn vcm track inn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtracknp vcm trackb inn well sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica inn 0 sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* COMPARATOR AND LOGIC INPUT
xcomparator inp inn clk en dec vdda 0 comparator
cbridge dec 0 5f
