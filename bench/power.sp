luzsum column power, logic as kit cells
.include $ROOT/spice/column.sp
.include $ROOT/build/sar_logic_cells.sp
.include $ROOT/build/power_stimulus.sp
.param vddd=1.8

.include $ROOT/bench/column_fixture.sp
vdda vdda_supply 0 {vdd}

* POWER
* Every frame after frame 0 is averaged, because frame 0 starts from reset.
.csparam analog_volts={vdd}
.csparam digital_volts={vddd}
.csparam window_start={frame0+frame_period}
.csparam window_end={frame0+frames*frame_period}
.csparam stop_time={frame0+frames*frame_period+2n}

.control
set num_threads=1
option klu
save vdda#branch vddd#branch vcm#branch vrefp#branch vrefn#branch
tran 0.1n $&stop_time
meas tran analog_amps avg i(vdda) from=$&window_start to=$&window_end
meas tran digital_amps avg i(vddd) from=$&window_start to=$&window_end
meas tran vcm_amps avg i(vcm) from=$&window_start to=$&window_end
meas tran vrefp_amps avg i(vrefp) from=$&window_start to=$&window_end
meas tran vrefn_amps avg i(vrefn) from=$&window_start to=$&window_end
let analog_mw = -analog_amps * analog_volts * 1000
let digital_mw = -digital_amps * digital_volts * 1000
let power_mw = analog_mw + digital_mw
let reference_uw = (abs(vcm_amps) * 1.0 + abs(vrefp_amps) * 1.25 + abs(vrefn_amps) * 0.75) * 1e6
print power_mw analog_mw digital_mw reference_uw
* NGSPICE CPU
set dollar = "$"
shell 'cat /proc/$dollar{PPID}/stat > ngspice_stat.txt'
.endc
.end
