luzsum column, directed set, logic in Icarus
.include $ROOT/spice/column.sp
.include $ROOT/spice/sar_logic_cosim.sp
.include $ROOT/build/directed_stimulus.sp
.param vddd=1.8

.include $ROOT/bench/column_fixture.sp
vdda vdda_supply 0 {vdd}

* STOP
* The last frame's code is loaded where track rises in the frame after it, about 7.3 ns in.
.csparam stop_time={frame0+frames*frame_period+10n}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save xcolumn.sum xcolumn.track xcolumn.phi1 xcolumn.phi2 valid code0 code1 code2 code3 code4 code5
* A largest step of 0.5 ns, as in the offset and ripple steps, took 10 to 13% less CPU than
* the default 0.1 ns at tt and ff_hot, with every code equal, the summing node within 22 uV at
* every sample instant and the phase widths within 20 ps.
tran 0.1n $&stop_time 0 0.5n
let sum = v(xcolumn.sum)
let track = v(xcolumn.track)
let phi1 = v(xcolumn.phi1)
let phi2 = v(xcolumn.phi2)
wrdata column.txt sum track phi1 phi2 valid code0 code1 code2 code3 code4 code5
* NGSPICE CPU
set dollar = "$"
shell 'cat /proc/$dollar{PPID}/stat > ngspice_stat.txt'
.endc
.end
