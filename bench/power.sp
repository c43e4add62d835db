luzsum column power, logic as kit cells
.include $ROOT/spice/column.sp
.include $ROOT/build/sar_logic_cells.sp
.include $ROOT/build/power_stimulus.sp
.param vddd=1.8

* SUPPLIES
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 1
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 1

* REFERENCES
vcm vcm_source 0 1.0
rcm vcm_source vcm 100
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 0.75
rrefn vrefn_source vrefn 100

* CLOCK, RESET AND BIAS
vclk clk_source 0 pulse(0 {vddd} 10n 0.1n 0.1n 3.025n 6.25n)
rclk clk_source clk 50
vreset rst_n 0 pwl(0 0 5n 0 5.1n {vddd})
ibias 0 ibias 10u
rbias ibias 0 1meg

* COLUMN
xcolumn in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ clk rst_n vcm vrefp vrefn ibias code0 code1 code2 code3 code4 code5 valid vdda vddd 0 luzsum_column

* OUTPUT LOADS
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cvalid valid 0 5f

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
