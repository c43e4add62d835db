luzsum mac_core alone, directed inputs and frame phases, buffer and tracking CDAC as load
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/build/directed_stimulus.sp

* The weights and phases swing to vdd, since the core has no logic supply.
.param vddd={vdd}
.param probe=0

* FRAMES
* frame0 and frame_period come from the stimulus. The run stops 3.75 ns after the
* sample instant of frame 10.
.param core_frames=11
.csparam stop_time={frame0+(core_frames-1)*frame_period+60n}

* SUPPLY AND REFERENCES
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 1
vcm vcm_source 0 1.0
rcm vcm_source vcm 100
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 0.75
rrefn vrefn_source vrefn 100

* PHASES
* Frame timing of the phase generator: phi1 and the fine reset in 2 to 25 ns,
* phi2 in 27 to 50 ns, coarse reset from the sample instant (56.25 ns) to 18.75 ns
* of the next frame. probe holds every switch open, or phi1 closed, for the AC runs.
vphi1 phi1_source 0 pulse({probe==2 ? vdd : 0} {vdd} {frame0+2n} 0.1n 0.1n 22.9n 100n)
rphi1 phi1_source phi1 50
vphi2 phi2_source 0 pulse(0 {vdd} {frame0+27n} 0.1n 0.1n 22.9n 100n)
rphi2 phi2_source phi2 50
vrstf rstf_source 0 pulse(0 {probe==0 ? vdd : 0} {frame0+2n} 0.1n 0.1n 22.9n 100n)
rrstf rstf_source rstf 50
vrstfb rstfb_source 0 pulse({vdd} {probe==0 ? 0 : vdd} {frame0+2n} 0.1n 0.1n 22.9n 100n)
rrstfb rstfb_source rstfb 50
vrstc rstc_source 0 pulse({probe==0 ? vdd : 0} 0 {frame0+18.75n} 0.1n 0.1n 37.4n 100n)
rrstc rstc_source rstc 50
vrstcb rstcb_source 0 pulse({probe==0 ? 0 : vdd} {vdd} {frame0+18.75n} 0.1n 0.1n 37.4n 100n)
rrstcb rstcb_source rstcb 50

* CORE
xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ phi1 phi2 rstc rstcb rstf rstfb vcm sum vdda 0 mac_core

.include $ROOT/bench/core_load.sp

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* CAPACITANCES
alterparam probe=1
reset
ac lin 1 1meg 1meg
wrdata core_sum.txt v(sum) v(xdut.xrow0.x) v(xdut.xrow1.x) v(xdut.xrow2.x) v(xdut.xrow3.x) v(xdut.xrow4.x) v(xdut.xrow5.x) v(xdut.xrow6.x) v(xdut.xrow7.x) v(xdut.xrow8.x) v(xdut.xrow9.x) v(xdut.xrow10.x) v(xdut.xrow11.x) v(xdut.xrow12.x) v(xdut.xrow13.x) v(xdut.xrow14.x) v(xdut.xrow15.x)
alterparam probe=2
reset
op
let supply = v(vdda_source)
set vdd_level = "$&supply"
alter vw0 dc=$vdd_level
alter vw1 dc=$vdd_level
alter vw2 dc=$vdd_level
alter vw3 dc=$vdd_level
alter vw4 dc=$vdd_level
alter vw5 dc=$vdd_level
alter vw6 dc=$vdd_level
alter vw7 dc=$vdd_level
alter vw8 dc=$vdd_level
alter vw9 dc=$vdd_level
alter vw10 dc=$vdd_level
alter vw11 dc=$vdd_level
alter vw12 dc=$vdd_level
alter vw13 dc=$vdd_level
alter vw14 dc=$vdd_level
alter vw15 dc=$vdd_level
ac lin 1 1meg 1meg
wrdata core_on.txt v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(in9) v(in10) v(in11) v(in12) v(in13) v(in14) v(in15)
alterparam probe=3
reset
alter vw0 dc=$vdd_level
alter vw1 dc=$vdd_level
alter vw2 dc=$vdd_level
alter vw3 dc=$vdd_level
alter vw4 dc=$vdd_level
alter vw5 dc=$vdd_level
alter vw6 dc=$vdd_level
alter vw7 dc=$vdd_level
alter vw8 dc=$vdd_level
alter vw9 dc=$vdd_level
alter vw10 dc=$vdd_level
alter vw11 dc=$vdd_level
alter vw12 dc=$vdd_level
alter vw13 dc=$vdd_level
alter vw14 dc=$vdd_level
alter vw15 dc=$vdd_level
ac lin 1 1meg 1meg
wrdata core_off.txt v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(in9) v(in10) v(in11) v(in12) v(in13) v(in14) v(in15)

* FRAMES
alterparam probe=0
reset
save sum phi1 phi2 rstc
tran 0.1n $&stop_time
wrdata core.txt v(sum) v(phi1) v(phi2) v(rstc)

* NGSPICE CPU
* rusage in this ngspice build reports elapsed time, so the CPU is read from /proc. ngspice
* substitutes its own variables in a shell line, so the shell's PPID is reached through a dollar sign held in one.
set dollar = "$"
shell 'cat /proc/$dollar{PPID}/stat > ngspice_stat.txt'
.endc
.end
