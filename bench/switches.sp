luzsum row switches, resistance over the input range
.include $ROOT/spice/mac_core.sp
.include $ROOT/bench/row_drive.sp

xrow drive vdda vdda vdda sum vdda 0 mac_row

.control
set num_threads=1
save v(in) v(xrow.x) v(sum) i(vsense)
dc vlevel 0.5 1.5 0.05
let charge_kohm = (v(in) - v(xrow.x)) / i(vsense) / 1000
let transfer_kohm = (v(xrow.x) - v(sum)) / i(vsense) / 1000
print v(sum) charge_kohm transfer_kohm
meas dc charge_ron_kohm max charge_kohm
meas dc transfer_ron_kohm max transfer_kohm
.endc
.end
