luzsum column, code shift with a square wave on the analog supply
.include $ROOT/spice/column.sp
.include $ROOT/spice/sar_logic_cosim.sp
.include $ROOT/build/ripple_stimulus.sp
.param vddd=1.8

.include $ROOT/bench/column_fixture.sp
vdda vdda_source 0 {vdd}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save xcolumn.track valid code0 code1 code2 code3 code4 code5
tran 0.1n 3720n
let track = v(xcolumn.track)
wrdata ripple.txt track valid code0 code1 code2 code3 code4 code5
.endc
.end
