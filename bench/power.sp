luzsum column power, logic as kit cells
.include $ROOT/spice/column.sp
.include $ROOT/build/sar_logic_cells.sp
.include $ROOT/build/power_stimulus.sp
.param vddd=1.8

.include $ROOT/bench/column_fixture.sp
vdda vdda_supply 0 {vdd}

* POWER
* Frames 1 and 2 are averaged, because frame 0 starts from reset.
.csparam analog_volts={vdd}
.csparam digital_volts={vddd}

.control
set num_threads=1
option klu
save vdda#branch vddd#branch vcm#branch vrefp#branch vrefn#branch
tran 0.1n 312n
meas tran analog_amps avg i(vdda) from=110.05n to=310.05n
meas tran digital_amps avg i(vddd) from=110.05n to=310.05n
meas tran vcm_amps avg i(vcm) from=110.05n to=310.05n
meas tran vrefp_amps avg i(vrefp) from=110.05n to=310.05n
meas tran vrefn_amps avg i(vrefn) from=110.05n to=310.05n
let analog_mw = -analog_amps * analog_volts * 1000
let digital_mw = -digital_amps * digital_volts * 1000
let power_mw = analog_mw + digital_mw
let reference_uw = (abs(vcm_amps) * 1.0 + abs(vrefp_amps) * 1.25 + abs(vrefn_amps) * 0.75) * 1e6
print power_mw analog_mw digital_mw reference_uw
.endc
.end
