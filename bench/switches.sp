luzsum row switches, resistance over the input range
.include $ROOT/spice/mac_core.sp

vdda vdda 0 {vdd}
vlevel level 0 1.0
* 10 mV across the row with both switches closed
* A fifth number on an E line is read as a polynomial, so the drop is a source of its own.
ein in_level 0 level 0 1.0
vdrop in in_level 10m
esum sum 0 level 0 1.0
vsense in drive 0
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
